* pair stand-ins: A carries 2.00 % more current than B
.subckt kc_pair_s da db ga gb s b
ra da s 10k
rb db s 10.2k
.ends
.subckt kc_pair_m da db ga gb s b
ra da s 20k
rb db s 20.4k
.ends
.subckt kc_pair_l da db ga gb s b
ra da s 5k
rb db s 5.1k
.ends
.subckt kc_ppair_m da db ga gb s b
ra s da 10k
rb s db 10.2k
.ends
