* pair stand-ins: unequal errors, 0.50 % on A at size s, 1.50 % on B at size m, none at size l
.subckt kc_pair_s da db ga gb s b
ra da s 10k
rb db s 10.05k
.ends
.subckt kc_pair_m da db ga gb s b
ra da s 10.15k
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
