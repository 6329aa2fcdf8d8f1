slew rate at closed-loop gain 1: 1 Vpp differential pulse at 500 kHz, 20 % to 80 % of the output step
* the gain-1 network sits in the bench: R1 = R2 = the design's R2, with 20 R2 from each
* input and 10 R2 from vcm to q, and 10 R2 from vcm to pb, so the operating point
* stays the block's own (design review, DR7)
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}
.param r2=200k

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp inp 0 dc {vicm} pulse({vicm - 0.25} {vicm + 0.25} 0 1n 1n 999n 2u)
vinn inn 0 dc {vicm} pulse({vicm + 0.25} {vicm - 0.25} 0 1n 1n 999n 2u)
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xcore zp zn q q outp outn vcm pb pb ibias vdd vss trim trim trim trim trim trim trim kc_amp_core
rinp inp zp {r2}
rinn inn zn {r2}
rfbp zp outn {r2}
rfbn zn outp {r2}
rsensep inp q {20 * r2}
rsensen inn q {20 * r2}
rsenseq vcm q {10 * r2}
rbalance vcm pb {10 * r2}
cloadp outp 0 10p
cloadn outn 0 10p

.control
op
let vocm_v = (v(outp) + v(outn)) / 2
print vocm_v

* two periods to settle; outp follows inp, so in the third the output rises at 4 us
* and falls at 5 us. The pulse's edges set breakpoints and the step control refines
* the slewing edges itself, so the step is held to 20 ns, not 2 ns (Sign-off time, Cheaper runs)
tran 2n 6u 0 20n
let out = v(outp) - v(outn)
meas tran high find out at=4.95u
meas tran low find out at=5.95u
let step = high - low
let lower = low + 0.2 * step
let upper = low + 0.8 * step
meas tran rise_start when out=lower rise=1 from=4u
meas tran rise_end when out=upper rise=1 from=4u
meas tran fall_start when out=upper fall=1 from=5u
meas tran fall_end when out=lower fall=1 from=5u
let falling = 0.6 * step / (fall_end - fall_start) / 1e6
let rising = 0.6 * step / (rise_end - rise_start) / 1e6
let sr_v_us = (rising + falling - abs(rising - falling)) / 2
* the output common mode during the pulses, which class-AB rectification lifts
meas tran mean_p avg v(outp) from=4u to=6u
meas tran mean_n avg v(outn) from=4u to=6u
let vocm_pulse_v = (mean_p + mean_n) / 2
print rising falling sr_v_us vocm_pulse_v step

* the third period's pulses for the datasheet's plot
let input = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
wrdata datasheet_pulse.txt input out
.endc
.end
