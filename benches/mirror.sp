mirror output currents against 1:1:10:10 at sizes s, m and l
* the reference device is diode-connected; every output drain is held at the reference drain's voltage

.param vdd=1.5
.param iunit=2u

vsupply vdd 0 {vdd}

* size s, nmos
iref_s vdd r_s {iunit}
vref_s r_s d1_s 0
xs d1_s d2_s d3_s d4_s d1_s 0 0 kc_mirror_s
e2_s h2_s 0 d1_s 0 1
v2_s h2_s d2_s 0
e3_s h3_s 0 d1_s 0 1
v3_s h3_s d3_s 0
e4_s h4_s 0 d1_s 0 1
v4_s h4_s d4_s 0

* size m, pmos
vref_m d1_m r_m 0
iref_m r_m 0 {iunit}
xm d1_m d2_m d3_m d4_m d1_m vdd vdd kc_mirror_m
e2_m h2_m 0 d1_m 0 1
v2_m d2_m h2_m 0
e3_m h3_m 0 d1_m 0 1
v3_m d3_m h3_m 0
e4_m h4_m 0 d1_m 0 1
v4_m d4_m h4_m 0

* size l, pmos, two fingers a unit
vref_l d1_l r_l 0
iref_l r_l 0 {2*iunit}
xl d1_l d2_l d3_l d4_l d1_l vdd vdd kc_mirror_l
e2_l h2_l 0 d1_l 0 1
v2_l d2_l h2_l 0
e3_l h3_l 0 d1_l 0 1
v3_l d3_l h3_l 0
e4_l h4_l 0 d1_l 0 1
v4_l d4_l h4_l 0

.control
op
* output k against r_k units of the reference's unit current, r = 1 1 10 10
foreach size s m l
  let unit = i(vref_$size)
  let e2 = abs(i(v2_$size) / unit - 1)
  let e3 = abs(i(v3_$size) / (10 * unit) - 1)
  let e4 = abs(i(v4_$size) / (10 * unit) - 1)
  let e34 = (e3 + e4 + abs(e3 - e4)) / 2
  let err_{$size}_pct = 100 * (e2 + e34 + abs(e2 - e34)) / 2

  * each output's error with its sign, whose sigma over mismatch samples is the output's
  let out2_{$size}_pct = 100 * (i(v2_$size) / unit - 1)
  let out3_{$size}_pct = 100 * (i(v3_$size) / (10 * unit) - 1)
  let out4_{$size}_pct = 100 * (i(v4_$size) / (10 * unit) - 1)

  * a failed line must not leave the last size's values behind
  unlet unit e2 e3 e4 e34
end
print err_s_pct err_m_pct err_l_pct
print out2_s_pct out3_s_pct out4_s_pct out2_m_pct out3_m_pct out4_m_pct out2_l_pct out3_l_pct out4_l_pct
.endc
.end
