amplifier operating point: supply current, output common mode, vddp and icm
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
op
let iq_ua = -i(vsupply) * 1e6
let vocm_err_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
let vddp_v = v(xdut.xcore.vddp)

* icm of the p side from node voltages and the current of its input source,
* with R2 = 10 R1 and the sense resistor 20 R1 of the matched arrays
let across = v(xdut.zp) - v(inp)
let share = across + (v(xdut.q) - v(inp)) / 20
let icm_ua = (across + (v(xdut.zp) - v(outn)) / 10) * i(vinp) / share * 1e6
print iq_ua vocm_err_mv vddp_v icm_ua
.endc
.end
