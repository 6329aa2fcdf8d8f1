local loops: loop gain of the auxiliary and the balance loop, and a common-mode input step
* each loop is broken between the core's drive output and its sense input
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vsource source 0 dc {vicm} pulse({vicm} {vicm + 0.1} 1u 10n 10n 1 2)
vinp inp source 0
vinn inn source 0
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xcore zp zn q qdrive outp outn vcm pb pbdrive ibias vdd vss trim trim trim trim trim trim trim kc_amp_core
xrnet inp inn zp zn q outp outn vcm pb vss kc_amp_rnet
cloadp outp 0 10p
cloadn outn 0 10p

* probes: voltage from drive to sense, current into the drive side
vprobeq q qdrive dc 0 ac 0
iprobeq 0 qdrive dc 0 ac 0
vprobeb pb pbdrive dc 0 ac 0
iprobeb 0 pbdrive dc 0 ac 0

.control
alter vprobeq acmag = 1
ac dec 20 10 1g
alter vprobeq acmag = 0
alter iprobeq acmag = 1
ac dec 20 10 1g
alter iprobeq acmag = 0
alter vprobeb acmag = 1
ac dec 20 10 1g
alter vprobeb acmag = 0
alter iprobeb acmag = 1
ac dec 20 10 1g

* the sense side takes the current that leaves each probe's + node
let voltage_ratio = -ac1.v(qdrive) / ac1.v(q)
let sense = -ac2.i(vprobeq)
let current_ratio = (1 - sense) / sense
let aux = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let aux_db = db(aux)

* a loop of positive feedback starts near 180 deg; it is taken from -180 deg, so
* its margin reads negative rather than 360 deg less the lag
let phase = cph(aux) * 180 / pi
let aux_margin = phase + 180 - 360 * (phase[0] gt 90)
let voltage_ratio = -ac3.v(pbdrive) / ac3.v(pb)
let sense = -ac4.i(vprobeb)
let current_ratio = (1 - sense) / sense
let balance = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let balance_db = db(balance)
let phase = cph(balance) * 180 / pi
let balance_margin = phase + 180 - 360 * (phase[0] gt 90)
meas ac aux_dc_db find aux_db at=10
meas ac pm_deg find aux_margin when aux_db=0
meas ac balance_dc_db find balance_db at=10
meas ac pm_deg find balance_margin when balance_db=0

* 100 mV common-mode step at 1 us; the output common mode has no feedback of its
* own and settles with (R1 + R2) against the load and Cc, a few us, so the drift
* is taken over the last 5 us of 30 us; the step is held to 50 ns, not 20 ns
* (Sign-off time, Cheaper runs)
tran 20n 30u 0 50n
meas tran q_before find v(q) at=0.9u
meas tran q_end find v(q) at=30u
meas tran q_late find v(q) at=25u
meas tran outp_end find v(outp) at=30u
meas tran outp_late find v(outp) at=25u
meas tran outn_end find v(outn) at=30u
meas tran outn_late find v(outn) at=25u
let q_step_mv = (q_end - q_before) * 1e3
let q_settle_mv = abs(q_end - q_late) * 1e3
let outp_settle_mv = abs(outp_end - outp_late) * 1e3
let outn_settle_mv = abs(outn_end - outn_late) * 1e3
print q_step_mv q_settle_mv outp_settle_mv outn_settle_mv
.endc
.end
