offset trim DAC: the input offset moved by each bit alone, trim_sign low and high
* every trim pin low is the middle code; bit k alone moves the offset by its weight
* for that sign. The weights go to weights.txt, from which benches/trimdac.tcl takes
* the range, the largest and least steps between adjacent codes, for a DAC whose
* outputs add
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
* the middle code: zero input and a 1 mV differential step for the gain, as two
* points of one DC sweep
dc vdiff 0 1m 1m
let out = v(outp) - v(outn)
let zero = out[0]
let gain = (out[1] - out[0]) / 1m
let vos_mv = zero / gain * 1e3
print vos_mv gain > weights.txt
set zero_v = "$&zero"
set gain_v = "$&gain"
alter vdiff dc = 0

* each bit alone, trim_sign low (w0..w5) and high (v0..v5): its offset less the middle
* code's, as the second point of a DC sweep of its selector from off to on, which
* Newton starts from the first point's solution
foreach sign 0 1
  if $sign eq 1
    alter vssign dc = 1
  end
  foreach bit 0 1 2 3 4 5
    dc vs$bit 0 1 1
    let out = v(outp) - v(outn)
    let moved = (out[1] - $zero_v) / $gain_v * 1e3
    if $sign eq 0
      let w$bit = moved
      print w$bit >> weights.txt
    else
      let v$bit = moved
      print v$bit >> weights.txt
    end
  end
end
.endc
.end
