supply probe: vdd and the thread count as ngspice sees them
* the deck's own vdd differs from every value the tests pass
.param vdd=3.3

vs n 0 {vdd}
xf n m kc_follower
rl m 0 1k

.control
op
let supply = v(m)
print supply
echo threads = $num_threads
.endc
.end
