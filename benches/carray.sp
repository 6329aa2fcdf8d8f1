cap_cmim array capacitances against their unit counts at sizes s, m and l, and in two and four rows
* one capacitor at a time gets 1 V AC on its top plate; its bottom plate's current to AC ground
* gives its plate capacitance, while every other plate is held, so wiring to the substrate does not count

.param vdd=1.5

vmid mid 0 {vdd/2}

xs t_s10 b_s10 t_s1 b_s1 0 kc_carray_s
vt_s10 t_s10 mid dc 0 ac 0
vb_s10 b_s10 0 0
vt_s1 t_s1 mid dc 0 ac 0
vb_s1 b_s1 0 0

xm t_m20 b_m20 t_m2 b_m2 0 kc_carray_m
vt_m20 t_m20 mid dc 0 ac 0
vb_m20 b_m20 0 0
vt_m2 t_m2 mid dc 0 ac 0
vb_m2 b_m2 0 0

xl t_l10 b_l10 t_l4 b_l4 t_l2 b_l2 0 kc_carray_l
vt_l10 t_l10 mid dc 0 ac 0
vb_l10 b_l10 0 0
vt_l4 t_l4 mid dc 0 ac 0
vb_l4 b_l4 0 0
vt_l2 t_l2 mid dc 0 ac 0
vb_l2 b_l2 0 0

xr2 t_r220 b_r220 t_r22 b_r22 0 kc_carray_r2
vt_r220 t_r220 mid dc 0 ac 0
vb_r220 b_r220 0 0
vt_r22 t_r22 mid dc 0 ac 0
vb_r22 b_r22 0 0

xr4 t_r410 b_r410 t_r44 b_r44 t_r42 b_r42 0 kc_carray_r4
vt_r410 t_r410 mid dc 0 ac 0
vb_r410 b_r410 0 0
vt_r44 t_r44 mid dc 0 ac 0
vb_r44 b_r44 0 0
vt_r42 t_r42 mid dc 0 ac 0
vb_r42 b_r42 0 0

.control
foreach cap s10 s1 m20 m2 l10 l4 l2 r220 r22 r410 r44 r42
  alter @vt_{$cap}[acmag] = 1
  ac lin 1 1meg 1meg
  let c = abs(imag(i(vb_$cap))) / (2 * pi * 1e6)
  set c_{$cap} = "$&c"
  alter @vt_{$cap}[acmag] = 0
end
* each capacitor per unit against the largest one's unit, which has the most units to average
let e1 = abs(($c_s1 / 1) / ($c_s10 / 10) - 1)
let err_s_pct = 100 * e1
let e1 = abs(($c_m2 / 2) / ($c_m20 / 20) - 1)
let err_m_pct = 100 * e1
let e1 = abs(($c_l4 / 4) / ($c_l10 / 10) - 1)
let e2 = abs(($c_l2 / 2) / ($c_l10 / 10) - 1)
let err_l_pct = 100 * (e1 + e2 + abs(e1 - e2)) / 2
let e1 = abs(($c_r22 / 2) / ($c_r220 / 20) - 1)
let err_r2_pct = 100 * e1
let e1 = abs(($c_r44 / 4) / ($c_r410 / 10) - 1)
let e2 = abs(($c_r42 / 2) / ($c_r410 / 10) - 1)
let err_r4_pct = 100 * (e1 + e2 + abs(e1 - e2)) / 2
print err_s_pct err_m_pct err_l_pct err_r2_pct err_r4_pct

* each capacitor's error per unit with its sign, whose sigma over mismatch samples is its own
let c1_s_pct = 100 * (($c_s1 / 1) / ($c_s10 / 10) - 1)
let c2_m_pct = 100 * (($c_m2 / 2) / ($c_m20 / 20) - 1)
let c4_l_pct = 100 * (($c_l4 / 4) / ($c_l10 / 10) - 1)
let c2_l_pct = 100 * (($c_l2 / 2) / ($c_l10 / 10) - 1)
let c2_r2_pct = 100 * (($c_r22 / 2) / ($c_r220 / 20) - 1)
let c4_r4_pct = 100 * (($c_r44 / 4) / ($c_r410 / 10) - 1)
let c2_r4_pct = 100 * (($c_r42 / 2) / ($c_r410 / 10) - 1)
print c1_s_pct c2_m_pct c4_l_pct c2_l_pct c2_r2_pct c4_r4_pct c2_r4_pct
.endc
.end
