pair current balance at sizes s, m and l, and of the pmos pair
* drains and gates of each pair held at common voltages, the tail current fed to the common source

.param vdd=1.5
.param itail=10u

vdrain dd 0 {0.8*vdd}
vgate g 0 {0.8*vdd}

xs das dbs g g ss 0 kc_pair_s
vas dd das 0
vbs dd dbs 0
is ss 0 {itail}

xm dam dbm g g sm 0 kc_pair_m
vam dd dam 0
vbm dd dbm 0
im sm 0 {itail}

xl dal dbl g g sl 0 kc_pair_l
val dd dal 0
vbl dd dbl 0
il sl 0 {itail}

vsupply vdd 0 {vdd}
vpdrain pd 0 {0.2*vdd}
vpgate pg 0 {0.2*vdd}
xp dap dbp pg pg sp vdd kc_ppair_m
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
.endc
.end
