offset trim at the full code each way: output common mode less vcm, inputs at vcm
* every magnitude bit high with trim_sign low, then high; the figure is the larger in
* magnitude of the two, with its sign
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
* the magnitude bits at vdd, trim_sign at vdd times its selector
vbits bits 0 {vdd}
vssign ssign 0 0
etsign tsign 0 ssign 0 {vdd}
xdut inp inn outp outn vcm ibias vdd vss tsign bits bits bits bits bits bits kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
op
let low_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
alter vssign dc = 1
op
let high_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let vocm_err_mv = op1.low_mv * (abs(op1.low_mv) ge abs(high_mv)) + high_mv * (abs(op1.low_mv) lt abs(high_mv))
let vocm_low_mv = op1.low_mv
print vocm_low_mv high_mv vocm_err_mv
.endc
.end
