pair current balance at sizes s, m and l, and of the pmos pair
* drains and gates of each pair held at common voltages, the tail current fed to the common source;
* then gate a swept against gate b for the input offset, the gate difference at equal drain currents

.param vdd=1.5
.param itail=10u

vdiff diff 0 0

vdrain dd 0 {0.8*vdd}
vgate g 0 {0.8*vdd}

xs das dbs gas g ss 0 kc_pair_s
eas gas g diff 0 1
vas dd das 0
vbs dd dbs 0
is ss 0 {itail}

xm dam dbm gam g sm 0 kc_pair_m
eam gam g diff 0 1
vam dd dam 0
vbm dd dbm 0
im sm 0 {itail}

xl dal dbl gal g sl 0 kc_pair_l
eal gal g diff 0 1
val dd dal 0
vbl dd dbl 0
il sl 0 {itail}

vsupply vdd 0 {vdd}
vpdrain pd 0 {0.2*vdd}
vpgate pg 0 {0.2*vdd}
xp dap dbp gap pg sp vdd kc_ppair_m
eap gap pg diff 0 1
vap dap pd 0
vbp dbp pd 0
ip vdd sp {itail}

.control
op
* larger current over smaller, so an imbalance on A or on B reads alike
let err_s_pct = 100 * (exp(abs(ln(i(vas) / i(vbs)))) - 1)
let err_m_pct = 100 * (exp(abs(ln(i(vam) / i(vbm)))) - 1)
let err_l_pct = 100 * (exp(abs(ln(i(val) / i(vbl)))) - 1)
let err_pm_pct = 100 * (exp(abs(ln(i(vap) / i(vbp)))) - 1)
print err_s_pct err_m_pct err_l_pct err_pm_pct

* va - vb at equal drain currents, signed, so that a mismatch sample's sigma is the offset's
dc vdiff -60m 60m 0.25m
foreach pair s m l p
  let balance_$pair = i(va$pair) - i(vb$pair)
  meas dc offset_$pair when balance_$pair=0
end
let vos_s_mv = offset_s * 1e3
let vos_m_mv = offset_m * 1e3
let vos_l_mv = offset_l * 1e3
let vos_pm_mv = offset_p * 1e3
print vos_s_mv vos_m_mv vos_l_mv vos_pm_mv
.endc
.end
