* mirror stand-ins without kc_mirror_l
.subckt kc_mirror_s d1 d2 d3 d4 g s b
r1 d1 s 10k
r2 d2 s 10k
r3 d3 s 1k
r4 d4 s 1k
.ends
.subckt kc_mirror_m d1 d2 d3 d4 g s b
r1 s d1 10k
r2 s d2 10k
r3 s d3 1k
r4 s d4 1k
.ends
