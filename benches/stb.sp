differential loop gain at unity feedback and open-loop gain in the gain-10 network
* a large capacitor across each R2 and a large inductor in each input lead close
* the loop at AC only, so the operating point stays the block's own
* the default solver, not KLU, which loses the small probe currents of the
* ideal stand-ins (tests/bench_stb.test)
.option noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
lleadp sourcep inp 1g
lleadn sourcen inn 1g
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xcore zp zn q q outp outn vcm pb pb ibias vdd vss trim trim trim trim trim trim trim kc_amp_core
xrnet inp inn zp zn q sensep sensen vcm pb vss kc_amp_rnet
cshortp zp sensen 1
cshortn zn sensep 1
cloadp outp 0 10p
cloadn outn 0 10p

* probes: voltage in series from each output to the network, current into each output
vprobep sensep outp dc 0 ac 0
vproben sensen outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

.control
alter vprobep acmag = 0.5
alter vproben acmag = -0.5
ac dec 20 1 1g
alter vprobep acmag = 0
alter vproben acmag = 0
alter iprobep acmag = 0.5
alter iproben acmag = -0.5
ac dec 20 1 1g
alter iprobep acmag = 0
alter iproben acmag = 0

* open-loop gain as in use: R2 and the input leads restored, so the outputs
* carry R1 + R2, and a differential input; the gain is the outputs over z
alter cshortp = 1e-18
alter cshortn = 1e-18
alter lleadp = 1e-12
alter lleadn = 1e-12
alter vsourcep acmag = 0.5
alter vsourcen acmag = -0.5
ac lin 1 1 1
let gain_db = db((v(outp) - v(outn)) / (v(zp) - v(zn)))
print gain_db
setplot ac2

* differential quantities; the network side takes the current that leaves each probe's + node
let drive = ac1.v(outp) - ac1.v(outn)
let sense = ac1.v(sensep) - ac1.v(sensen)
let voltage_ratio = -drive / sense
let network = -ac2.i(vprobep) + ac2.i(vproben)
let current_ratio = (1 - network) / network
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)

* a loop of positive feedback starts near 180 deg; it is taken from -180 deg, so
* its margin reads negative rather than 360 deg less the lag
let phase = cph(loop) * 180 / pi
let wrap = 360 * (phase[0] gt 90)
let margin = phase + 180 - wrap
let mhz = frequency / 1e6
meas ac gain_unloaded_db find loop_db at=1
meas ac pm_deg find margin when loop_db=0
meas ac gbw_mhz find mhz when loop_db=0

* the loop for the datasheet's plot, its phase taken so that the margin is its
* distance from -180 deg
let magnitude_db = loop_db
let phase_deg = margin - 180
set wr_singlescale
set wr_vecnames
wrdata datasheet_loop.txt magnitude_db phase_deg
.endc
.end
