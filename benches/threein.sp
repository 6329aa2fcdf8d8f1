the level-shifting paper's three input cases at 20 mV peak and 100 kHz: common mode only, single-ended, complementary
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}
.param peak=20m

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vsignal signal 0 dc 0 sin(0 1 100k)
vbase base 0 {vicm}
einp inp base signal 0 {peak}
einn inn base signal 0 {peak}
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* each case settles for two periods and is read over the third, fundamental only;
* steps of up to 100 ns take a quarter of the time of 20 ns (Sign-off time, Cheaper runs)
let w = 2 * pi * 1e5
tran 20n 30u 0 100n
let out = v(outp) - v(outn)
let cosine = out * cos(w * time)
let sine = out * sin(w * time)
meas tran common_a integ cosine from=20u to=30u
meas tran common_b integ sine from=20u to=30u

alter einn gain = 0
tran 20n 30u 0 100n
let out = v(outp) - v(outn)
let cosine = out * cos(w * time)
let sine = out * sin(w * time)
meas tran single_a integ cosine from=20u to=30u
meas tran single_b integ sine from=20u to=30u

alter einp gain = 10m
alter einn gain = -10m
tran 20n 30u 0 100n
let out = v(outp) - v(outn)
let cosine = out * cos(w * time)
let sine = out * sin(w * time)
meas tran both_a integ cosine from=20u to=30u
meas tran both_b integ sine from=20u to=30u

let common = sqrt(tran1.common_a ^ 2 + tran1.common_b ^ 2)
let single = sqrt(tran2.single_a ^ 2 + tran2.single_b ^ 2)
let both = sqrt(both_a ^ 2 + both_b ^ 2)
let agree_pct = abs(single - both) / both * 100
let cm_rejection_db = 20 * log10(both / common)
let gain_vv = both * 2 / 10u / 20m
print agree_pct cm_rejection_db gain_vv
.endc
.end
