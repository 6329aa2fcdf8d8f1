latch stand-in: the state of the latch as a figure
.option klu noopiter
.param vdd=1.5
vsupply vdd 0 {vdd}
xdut out vdd warm_top
.control
op
let out_v = v(out)
print out_v
.endc
.end
