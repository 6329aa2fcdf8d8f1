rejection trim study: the common-mode leakage with an ideal fraction k of the zn replica's current added into zp
* the study's copy of the schematic carries an ammeter in each ten-unit replica output
* (vrepp into zp, vrepn into zn) and a current-controlled source ftrim that adds k
* times vrepn's current into zp. The common-mode leakage at 1 kHz is linear in k, so
* two values of k give the k that nulls it and what is left there, which the
* replicas' trim cannot reach (the R1 pair's mismatch and the rest)
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}
.param k=0

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp inp 0 dc {vicm} ac 0
vinn inn 0 dc {vicm} ac 0
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* the replicas' DC currents and their mismatch d
op
let d_pct = (i(v.xdut.xcore.vrepp) / i(v.xdut.xcore.vrepn) - 1) * 100
let irep_ua = i(v.xdut.xcore.vrepn) * 1e6
print d_pct irep_ua

* differential and common-mode runs at k = 0
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 1k 1k
alter vinp acmag = 1
alter vinn acmag = 1
ac lin 1 1k 1k
let differential = mag(ac1.v(outp) - ac1.v(outn))
let leak0 = ac2.v(outp) - ac2.v(outn)
let cmrr0_db = 20 * log10(differential / mag(leak0))
print cmrr0_db

* the same at k = 1 % of a replica
* reset takes the sources back to the deck's values, so the common-mode drive is set again
alterparam k = 0.01
reset
alter vinp acmag = 1
alter vinn acmag = 1
ac lin 1 1k 1k
let slope = (v(outp) - v(outn) - ac2.leak0) / 0.01
let knull = -real(ac2.leak0 * conj(slope)) / (mag(slope) ^ 2)
let left = mag(ac2.leak0 + knull * slope)
let knull_pct = knull * 100
let cmrr_null_db = 20 * log10(ac2.differential / left)
let slope_db = 20 * log10(mag(slope) / ac2.differential)
print knull_pct cmrr_null_db slope_db
.endc
.end
