reference current into the amplifier: kc_bias's out1 through an ammeter into kc_amp's ibias, out2 to out4 open
* the operating point of kc_front taken apart, so the current that joins the two
* blocks can be read; op on kc_front reads the same iq_ua and vddp_v
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
vref vcm 0 {vcm}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
xbias out1 out2 out3 out4 vdd vss kc_bias
vmeter out1 ibias 0
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
op
let iref_ua = i(vmeter) * 1e6
let iq_ua = -i(vsupply) * 1e6
let vddp_v = v(xdut.xcore.vddp)
let vibias_v = v(ibias)
print iref_ua iq_ua vddp_v vibias_v
.endc
.end
