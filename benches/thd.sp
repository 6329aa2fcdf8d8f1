total harmonic distortion at 1.5 Vpp differential output, 10 kHz, closed-loop gain 10
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vmid mid 0 {vicm}
vinp inp mid dc 0 ac 0.5 sin(0 0 10k)
vinn inn mid dc 0 ac -0.5 sin(0 0 10k)
* the offset trim's pins at the middle code, every one low (trim_sign low, magnitude 0)
vtrim trim 0 0
xdut inp inn outp outn vcm ibias vdd vss trim trim trim trim trim trim trim kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* drive scaled by the closed-loop gain at 10 kHz, so the output is 1.5 Vpp
ac lin 1 10k 10k
let gain_10k_vv = abs(v(outp) - v(outn))
print gain_10k_vv
let peak = 0.75 / gain_10k_vv / 2
alter @vinp[sin] = [ 0 $&peak 10k ]
let peak = -peak
alter @vinn[sin] = [ 0 $&peak 10k ]

* one period to settle, then harmonics 1 to 9 over the second, by integrals; steps
* of up to 100 ns take half the time of 50 ns (Sign-off time, Cheaper runs, compares the figures)
tran 50n 200u 0 100n
let out = v(outp) - v(outn)
let w = 2 * pi * 1e4
foreach harmonic 1 2 3 4 5 6 7 8 9
  let cosine = out * cos($harmonic * w * time)
  let sine = out * sin($harmonic * w * time)
  meas tran a$harmonic integ cosine from=100u to=200u
  meas tran b$harmonic integ sine from=100u to=200u
end
let fundamental = sqrt(a1 ^ 2 + b1 ^ 2)
let rest = sqrt(a2 ^ 2 + b2 ^ 2 + a3 ^ 2 + b3 ^ 2 + a4 ^ 2 + b4 ^ 2 + a5 ^ 2 + b5 ^ 2 + a6 ^ 2 + b6 ^ 2 + a7 ^ 2 + b7 ^ 2 + a8 ^ 2 + b8 ^ 2 + a9 ^ 2 + b9 ^ 2)
let thd_db = 20 * log10(rest / fundamental)
let swing_vpp = 2 * fundamental * 2 / 100u
print swing_vpp

* the row holds at 1.5 Vpp, so a swing more than 1 % away fails the run
if abs(swing_vpp / 1.5 - 1) gt 0.01
  echo "Error: swing_vpp is $&swing_vpp, more than 1 % away from 1.5 Vpp"
  unlet thd_db
end
print thd_db
.endc
.end
