input-referred offset: differential output at zero input over the closed-loop gain of the same run
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp base_p 0 {vicm}
vinn base_n 0 {vicm}
vdiff diff 0 0
estepp inp base_p diff 0 0.5
estepn inn base_n diff 0 -0.5
xdut inp inn outp outn vcm ibias vdd vss kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* zero input, then a 1 mV differential step
op
let zero = v(outp) - v(outn)
alter vdiff dc = 1m
op
let gain = (op2.v(outp) - op2.v(outn) - op1.zero) / 1m

* the input that gives the zero-input output, so a positive offset reads positive
let vos_mv = op1.zero / gain * 1e3
let gain_vv = gain
print vos_mv gain_vv
.endc
.end
