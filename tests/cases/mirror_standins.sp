* mirror stand-ins: output k is r_k times the reference's unit, off by e_k
.subckt kc_mirror_s d1 d2 d3 d4 g s b
r1 d1 s 10k
r2 d2 s {10k / (1 + e2)}
r3 d3 s {1k / (1 + e3)}
r4 d4 s {1k / (1 + e4)}
.ends
.subckt kc_mirror_m d1 d2 d3 d4 g s b
r1 s d1 10k
r2 s d2 {10k / (1 + e2)}
r3 s d3 {1k / (1 + e3)}
r4 s d4 {1k / (1 + e4)}
.ends
.subckt kc_mirror_l d1 d2 d3 d4 g s b
r1 s d1 5k
r2 s d2 {5k / (1 + e2)}
r3 s d3 {0.5k / (1 + e3)}
r4 s d4 {0.5k / (1 + e4)}
.ends
