input-referred noise density at 1 MHz, referred to the differential input
.option noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vbase base 0 {vicm}
vdrive drive 0 dc 0 ac 1
einp inp base drive 0 0.5
einn inn base drive 0 -0.5
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
noise v(outp, outn) vdrive lin 1 1meg 1meg
setplot noise1
let vn_1mhz_nv = inoise_spectrum * 1e9
print vn_1mhz_nv
.endc
.end
