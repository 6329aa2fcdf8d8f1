behavioural model beside the block: open-loop gain, closed-loop gain at 10 kHz, swing and offset
* reltol 1e-4: the swing is read from the derivative of a sweep in 0.25 mV steps,
* which at the default 1e-3 moved the figure by up to 3 % with the solver's start
.option noopiter klu reltol=1e-4
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
vref vcm 0 {vcm}
vmid mid 0 {vicm}
vdiff inp mid dc 0 ac 0.5
ediff inn mid inp mid -1
ibias vdd ibias 5u
ibiasm vdd ibiasm 5u
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
nmodel inp inn outpm outnm vcm ibiasm vdd vss kc_amp_va
cloadp outp 0 10p
cloadn outn 0 10p
cmodelp outpm 0 10p
cmodeln outnm 0 10p

.control
* closed-loop gain at 10 kHz for a differential input of 1 V
ac lin 1 10k 10k
let cl_gain_err = abs(abs(v(outpm) - v(outnm)) / abs(v(outp) - v(outn)) - 1) * 100

* half the differential input swept through zero
dc vdiff -80m 80m 0.25m
let vod = v(outp) - v(outn)
let vodm = v(outpm) - v(outnm)
let vz = v(xdut.zp) - v(xdut.zn)
let vzm = v(nmodel#zp) - v(nmodel#zn)

* open-loop gain from z to the outputs, at 10 mV of differential input each way
meas dc out_high find vod at=5m
meas dc out_low find vod at=-5m
meas dc z_high find vz at=5m
meas dc z_low find vz at=-5m
meas dc outm_high find vodm at=5m
meas dc outm_low find vodm at=-5m
meas dc zm_high find vzm at=5m
meas dc zm_low find vzm at=-5m
let gain_ol = (out_high - out_low) / (z_high - z_low)
let gain_olm = (outm_high - outm_low) / (zm_high - zm_low)
let va_gain_err_pct = abs(gain_olm / gain_ol - 1) * 100

* closed-loop gain at zero input, and the input that gives the zero-input output
meas dc out_zero find vod at=0
meas dc out_above find vod at=0.25m
meas dc out_below find vod at=-0.25m
meas dc outm_zero find vodm at=0
meas dc outm_above find vodm at=0.25m
meas dc outm_below find vodm at=-0.25m
let gain_zero = (out_above - out_below) / 1m
let gain_zerom = (outm_above - outm_below) / 1m
let vos_mv = out_zero / gain_zero * 1e3
let vos_model_mv = outm_zero / gain_zerom * 1e3
let va_offset_err_mv = abs(vos_model_mv - vos_mv)

* swing: the output where the closed-loop gain has fallen by 1 %, the lesser way
let gain = deriv(vod) / 2
let gainm = deriv(vodm) / 2
let limit = 0.99 * gain_zero
let limitm = 0.99 * gain_zerom
meas dc down find vod when gain=$&limit rise=1
meas dc downm find vodm when gainm=$&limitm rise=1
meas dc up find vod when gain=$&limit fall=last
meas dc upm find vodm when gainm=$&limitm fall=last
let swing_v = (abs(up) + abs(down) - abs(abs(up) - abs(down))) / 2
let swing_model_v = (abs(upm) + abs(downm) - abs(abs(upm) - abs(downm))) / 2
let va_swing_err_pct = abs(swing_model_v / swing_v - 1) * 100
let va_cl_gain_err_pct = ac1.cl_gain_err

print gain_ol gain_olm va_gain_err_pct va_cl_gain_err_pct
print swing_v swing_model_v va_swing_err_pct vos_mv vos_model_mv va_offset_err_mv
.endc
.end
