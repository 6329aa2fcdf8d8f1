fallback stand-in: a loop of two inductors across two sources, which no Newton, gmin or source stepping solves and the transient fallback does
.option klu
.param vdd=1.5
v1 a 0 1
r1 a n 1k
l1 n b 1m
v2 b 0 0.5
l2 n 0 1m
xdut out vdd warm_top
vsupply vdd 0 {vdd}
.control
op
let n_v = v(n)
print n_v
.endc
.end
