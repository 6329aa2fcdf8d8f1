* amplifier stand-ins without kc_amp
.subckt op_divider vdd vss
rtop vdd vddp 5k
rbottom vddp vss 10k
.ends
