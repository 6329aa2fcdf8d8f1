common-mode rejection at 1 kHz, closed-loop gain 10: a differential and a common-mode run
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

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
alter vinp acmag = 0.5
alter vinn acmag = -0.5
ac lin 1 1k 1k
alter vinp acmag = 1
alter vinn acmag = 1
ac lin 1 1k 1k

* the common-mode run reads the differential run by its plot, so a mismatch sample
* holds for both
let differential = mag(ac1.v(outp) - ac1.v(outn))
let leakage = mag(ac2.v(outp) - ac2.v(outn))
let cmrr_db = 20 * log10(differential / leakage)
print cmrr_db
.endc
.end
