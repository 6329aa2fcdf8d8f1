supply rejection at 1 kHz on the differential output, referred to the differential gain, vcm held
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 dc {vdd} ac 0
vground vss 0 dc 0 ac 0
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
alter vinp acmag = 0
alter vinn acmag = 0
alter vsupply acmag = 1
ac lin 1 1k 1k
alter vsupply acmag = 0
alter vground acmag = 1
ac lin 1 1k 1k

* each rail's differential output against the differential gain of the first run;
* the common-mode slope of the outputs is kept apart (design review, DR8)
let gain = mag(ac1.v(outp) - ac1.v(outn))
let psrr_vdd_db = 20 * log10(gain / mag(ac2.v(outp) - ac2.v(outn)))
let psrr_vss_db = 20 * log10(gain / mag(v(outp) - v(outn)))
let vocm_slope = mag(ac2.v(outp) + ac2.v(outn)) / 2
let vocm_slope_vss = mag(v(outp) + v(outn)) / 2
print psrr_vdd_db psrr_vss_db vocm_slope vocm_slope_vss
.endc
.end
