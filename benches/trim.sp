offset trim as a production test: the offset at the middle code, the code from the bit weights, the trimmed offset, and its drift at 0 C and 100 C with the code kept
* one Monte Carlo sample a run at 27 C. The sign is the one that moves the offset
* towards zero (trim_sign low moves it down); each bit's weight for that sign is
* measured alone, the magnitude that leaves the least offset is found among the 64 by
* their sum, applied, and the offset measured again; then the same sample at 0 C and
* 100 C, each read with the gain at 27 C, whose change over temperature moves a drift
* of 1 mV by a few uV
.option klu noopiter
.param vdd=1.5
.param vicm={vdd/2} vcm={vdd/2}

vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 5u
vref vcm 0 {vcm}
vinp base_p 0 {vicm}
vinn base_n 0 {vicm}
vdiff diff 0 0
estepp inp base_p diff 0 0.5
estepn inn base_n diff 0 -0.5
* each trim pin at vdd times its selector, 0 or 1
vssign ssign 0 0
etsign tsign 0 ssign 0 {vdd}
vs0 s0 0 0
et0 t0 0 s0 0 {vdd}
vs1 s1 0 0
et1 t1 0 s1 0 {vdd}
vs2 s2 0 0
et2 t2 0 s2 0 {vdd}
vs3 s3 0 0
et3 t3 0 s3 0 {vdd}
vs4 s4 0 0
et4 t4 0 s4 0 {vdd}
vs5 s5 0 0
et5 t5 0 s5 0 {vdd}
xdut inp inn outp outn vcm ibias vdd vss tsign t0 t1 t2 t3 t4 t5 kc_amp
cloadp outp 0 10p
cloadn outn 0 10p

.control
* the middle code: zero input and a 1 mV differential step, as two points of one
* DC sweep
dc vdiff 0 1m 1m
let out = v(outp) - v(outn)
let zero = out[0]
let gain = (out[1] - out[0]) / 1m
let vos_mv = zero / gain * 1e3
set zero_v = "$&zero"
set gain_v = "$&gain"
set vos_v = "$&vos_mv"
print vos_mv
alter vdiff dc = 0

* the sign: low moves the offset down, so a positive offset takes it low
if $vos_v le 0
  alter vssign dc = 1
  set sign_v = 1
else
  set sign_v = 0
end

* each bit alone, with that sign, as the second point of a DC sweep of its selector
* from off to on: Newton starts it from the first point's solution, where an op of
* a large bit alone fell back to gmin stepping
foreach bit 5 4 3 2 1 0
  dc vs$bit 0 1 1
  let out = v(outp) - v(outn)
  let w = (out[1] - $zero_v) / $gain_v * 1e3
  set w$bit = "$&w"
end

* the magnitude whose weights' sum leaves the least offset
let best = 0
let least = abs($vos_v)
let m = 1
while m lt 64
  let sum = 0
  let on = floor(m / 1) - 2 * floor(m / 2)
  let sum = sum + on * $w0
  let on = floor(m / 2) - 2 * floor(m / 4)
  let sum = sum + on * $w1
  let on = floor(m / 4) - 2 * floor(m / 8)
  let sum = sum + on * $w2
  let on = floor(m / 8) - 2 * floor(m / 16)
  let sum = sum + on * $w3
  let on = floor(m / 16) - 2 * floor(m / 32)
  let sum = sum + on * $w4
  let on = floor(m / 32) - 2 * floor(m / 64)
  let sum = sum + on * $w5
  let left = abs($vos_v + sum)
  if left lt least
    let least = left
    let best = m
  end
  let m = m + 1
end
set best_v = "$&best"

* the code applied: its magnitude's bits, with the sign chosen
foreach bit 0 1 2 3 4 5
  let on = floor($best_v / 2^$bit) - 2 * floor($best_v / 2^($bit + 1))
  if on
    alter vs$bit dc = 1
  end
end

* the same sample with its code kept at 27 C, then at 0 C and at 100 C, each the
* second point of a temperature sweep from 27 C
dc temp 27 0 -27
let out = v(outp) - v(outn)
let trimmed_mv = out[0] / $gain_v * 1e3
let code = $best_v * (2 * $sign_v - 1)
print code trimmed_mv
let cold_mv = out[1] / $gain_v * 1e3
set cold_v = "$&cold_mv"
print cold_mv
dc temp 27 100 73
let out = v(outp) - v(outn)
let hot_mv = out[1] / $gain_v * 1e3
set hot_v = "$&hot_mv"
let drift_mv = $cold_v * (abs($cold_v) ge abs($hot_v)) + $hot_v * (abs($cold_v) lt abs($hot_v))
print hot_mv drift_mv
.endc
.end
