bias reference into the row's load: gm of a diode-connected hv NMOS of one input-pair side, 4 fingers of 12.38/4 um, fed by output 1
* the other outputs into 0.75 V; a 1 A AC current into the load's node reads its
* impedance, whose inverse is its gm with the output's own small conductance beside it
.option noopiter
.param vdd=1.5

vsupply vdd 0 {vdd}
vsense o1 load 0
xload load load 0 0 sg13_hv_nmos w=49.52u l=4u ng=4
iprobe 0 load dc 0 ac 1
vo2 o2 0 0.75
vo3 o3 0 0.75
vo4 o4 0 0.75
xdut o1 o2 o3 o4 vdd 0 kc_bias

.control
ac lin 1 1k 1k
let gm_us = 1e6 / abs(v(load))
let iload_ua = real(i(vsense)) * 1e6
print gm_us
.endc
.end
