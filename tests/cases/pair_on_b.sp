* pair stand-ins: B carries 2.00 % more current than A
.subckt kc_pair_s da db ga gb s b
ra da s 10.2k
rb db s 10k
.ends
.subckt kc_pair_m da db ga gb s b
ra da s 20.4k
rb db s 20k
.ends
.subckt kc_pair_l da db ga gb s b
ra da s 5.1k
rb db s 5k
.ends
.subckt kc_ppair_m da db ga gb s b
ra s da 10.2k
rb s db 10k
.ends
