* reference stand-in: out1 sources 7 uA from vdd, out2 to out4 drawn by nothing
.subckt kc_bias out1 out2 out3 out4 vdd vss
iout1 vdd out1 7u
r2 out2 vss 1meg
r3 out3 vss 1meg
r4 out4 vss 1meg
.ends
