* a unity-gain buffer standing in for a cell
.subckt kc_follower in out
e1 out 0 in 0 1
.ends
