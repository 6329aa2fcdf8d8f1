open-loop gain from two closed-loop operating points at gain 10
.option noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vmid mid 0 {vicm}
vinp inp mid 0
vinn inn mid 0
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* +10 mV, then -10 mV of differential input
alter vinp dc = 5m
alter vinn dc = -5m
op
let out_high = v(outp) - v(outn)
let z_high = v(xdut.zp) - v(xdut.zn)
alter vinp dc = -5m
alter vinn dc = 5m
op
let out_step = op1.out_high - (v(outp) - v(outn))
let z_step = op1.z_high - (v(xdut.zp) - v(xdut.zn))
let gain_cl_db = 20 * log10(abs(out_step / z_step))
let gain_cl_vv = out_step / 20m
print gain_cl_db gain_cl_vv
.endc
.end
