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
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

* sweep 1: zero input and a 1 mV differential step as the two points of one DC
* sweep, the second starting from the first; sweep 0: two operating points, which
* make writes into the sparse solver's copy for the rc extraction, where a sparse
* sweep ran for over 20 minutes of CPU (Sign-off time)
.param sweep=1
.csparam sweep={sweep}

.control
if sweep
  dc vdiff 0 1m 1m
  let out = v(outp) - v(outn)
  let zero = out[0]
  let gain = (out[1] - out[0]) / 1m
else
  op
  let z = v(outp) - v(outn)
  set z_v = "$&z"
  alter vdiff dc = 1m
  op
  let zero = $z_v
  let gain = (v(outp) - v(outn) - $z_v) / 1m
end

* the input that gives the zero-input output, so a positive offset reads positive
let vos_mv = zero / gain * 1e3
let gain_vv = gain
print vos_mv gain_vv
.endc
.end
