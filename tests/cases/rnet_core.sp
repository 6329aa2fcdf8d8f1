* kc_amp_rcore and kc_amp_rcomp stand-ins: ideal resistors of the values its case sets
.subckt kc_amp_rcore rcmap rcman rcmbp rcmbn rlgap rlgan rlgbp rlgbn rvddpp rvddpn rzp rzn b
rcma rcmap rcman {rcma}
rcmb rcmbp rcmbn {rcmb}
rlga rlgap rlgan {rlga}
rlgb rlgbp rlgbn {rlgb}
rvddp rvddpp rvddpn 200k
rz rzp rzn 400k
.ends
.subckt kc_amp_rcomp rcap rcan rcbp rcbn b
rca rcap rcan {rca}
rcb rcbp rcbn {rcb}
.ends
