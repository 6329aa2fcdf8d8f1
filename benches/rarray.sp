rppd array ratios R2/R1 against 10 and 10R2/20R1 against 5 at sizes s, m and l
* each named resistor gets 10 mV about mid-supply, and its current gives its value

.param vdd=1.5
.param vtest=10m

vmid mid 0 {vdd/2}

xs p1_s mid p2_s mid p3_s mid p4_s mid 0 kc_rarray_s
v1_s p1_s mid {vtest}
v2_s p2_s mid {vtest}
v3_s p3_s mid {vtest}
v4_s p4_s mid {vtest}

xm p1_m mid p2_m mid p3_m mid p4_m mid 0 kc_rarray_m
v1_m p1_m mid {vtest}
v2_m p2_m mid {vtest}
v3_m p3_m mid {vtest}
v4_m p4_m mid {vtest}

xl p1_l mid p2_l mid p3_l mid p4_l mid 0 kc_rarray_l
v1_l p1_l mid {vtest}
v2_l p2_l mid {vtest}
v3_l p3_l mid {vtest}
v4_l p4_l mid {vtest}

.control
op
* ports in order R1, R2, 20R1, 10R2; equal voltages, so a ratio of values is the inverse ratio of currents
foreach size s m l
  let ratio_a = i(v1_$size) / i(v2_$size)
  let ratio_b = i(v3_$size) / i(v4_$size)
  let ea = abs(ratio_a / 10 - 1)
  let eb = abs(ratio_b / 5 - 1)
  let err_{$size}_pct = 100 * (ea + eb + abs(ea - eb)) / 2

  * the two errors with their signs, whose sigma over mismatch samples is each ratio's
  let r2r1_{$size}_pct = 100 * (ratio_a / 10 - 1)
  let r10r20_{$size}_pct = 100 * (ratio_b / 5 - 1)

  * a failed line must not leave the last size's values behind
  unlet ratio_a ratio_b ea eb
end
print err_s_pct err_m_pct err_l_pct
print r2r1_s_pct r10r20_s_pct r2r1_m_pct r10r20_m_pct r2r1_l_pct r10r20_l_pct
.endc
.end
