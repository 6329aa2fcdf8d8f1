bias reference outputs: each output's current into 0.75 V, the line and compliance changes, the match and the reference's own supply current
.option klu noopiter
.param vdd=1.5
.csparam supply={vdd}

vsupply vdd 0 {vdd}
vo1 o1 0 0.75
vo2 o2 0 0.75
vo3 o3 0 0.75
vo4 o4 0 0.75
xdut o1 o2 o3 o4 vdd 0 kc_bias

.control
* the four outputs at 0.75 V, each printed under iout_ua so that every one is judged
op
let nominal = vector(4)
let nominal[0] = i(vo1)
let nominal[1] = i(vo2)
let nominal[2] = i(vo3)
let nominal[3] = i(vo4)
foreach k 0 1 2 3
  let iout_ua = nominal[$k] * 1e6
  print iout_ua
end
let average = mean(nominal)
let iq_ref_ua = (-i(vsupply) - 4 * average) * 1e6
let match_pct = 100 * vecmax(abs(nominal / average - 1))
print iq_ref_ua match_pct

* supply from 1.35 V to 1.65 V
alter vsupply dc = 1.35
op
let low = vector(4)
let low[0] = i(vo1)
let low[1] = i(vo2)
let low[2] = i(vo3)
let low[3] = i(vo4)
alter vsupply dc = 1.65
op
let high = vector(4)
let high[0] = i(vo1)
let high[1] = i(vo2)
let high[2] = i(vo3)
let high[3] = i(vo4)
* each op makes a plot of its own, so the vectors are named by theirs
let line_pct = 100 * vecmax(abs(op3.high - op2.low) / op1.nominal)
print line_pct

* every output from 0.5 V to 1.0 V at the nominal supply
alter vsupply dc = $&supply
alter vo1 dc = 0.5
alter vo2 dc = 0.5
alter vo3 dc = 0.5
alter vo4 dc = 0.5
op
let soft = vector(4)
let soft[0] = i(vo1)
let soft[1] = i(vo2)
let soft[2] = i(vo3)
let soft[3] = i(vo4)
alter vo1 dc = 1.0
alter vo2 dc = 1.0
alter vo3 dc = 1.0
alter vo4 dc = 1.0
op
let hard = vector(4)
let hard[0] = i(vo1)
let hard[1] = i(vo2)
let hard[2] = i(vo3)
let hard[3] = i(vo4)
let compliance_pct = 100 * vecmax(abs(op5.hard - op4.soft) / op1.nominal)
print compliance_pct
.endc
.end
