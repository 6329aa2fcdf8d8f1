* pair stand-ins without kc_pair_m
.subckt kc_pair_s da db ga gb s b
ra da s 10k
rb db s 10k
.ends
.subckt kc_pair_l da db ga gb s b
ra da s 10k
rb db s 10k
.ends
.subckt kc_ppair_m da db ga gb s b
ra s da 10k
rb s db 10k
.ends
