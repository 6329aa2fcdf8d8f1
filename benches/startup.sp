bias reference start-up: a 10 us supply ramp from every node at 0 V, and the time until each output holds 90 % of its final current
.option klu noopiter
.param vdd=1.5

vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vo1 o1 0 0
vo2 o2 0 0
vo3 o3 0 0
vo4 o4 0 0
xdut o1 o2 o3 o4 vdd 0 kc_bias

* the running state for the operating point that sets each output's final current;
* the transient starts from every node at 0 V all the same
.nodeset v(xdut.ng)=0.7 v(xdut.pg)=0.8

.control
* final currents at the full supply, the outputs into 0 V as in the ramp
op
let final = vector(4)
let final[0] = i(vo1)
let final[1] = i(vo2)
let final[2] = i(vo3)
let final[3] = i(vo4)

* a reference that never starts never reaches 90 %, and its failed measure fails the run
tran 20n 40u 0 100n uic
foreach k 1 2 3 4
  let current = i(vo$k)
  let index = $k - 1
  let target = 0.9 * op1.final[index]
  meas tran start_$k when current=$&target rise=1
end
let startup_us = (start_1 + start_2 + abs(start_1 - start_2)) / 2
let later = (start_3 + start_4 + abs(start_3 - start_4)) / 2
let startup_us = (startup_us + later + abs(startup_us - later)) / 2 * 1e6
let final_ua = op1.final[0] * 1e6
print startup_us final_ua
.endc
.end
