* bias reference stand-in that never starts: 5 uA at the operating point, but half of
* that at any time of a transient
.subckt kc_bias out1 out2 out3 out4 vdd vss
b1 vdd out1 i = 5u * v(vdd) / 1.5 * (time > 0 ? 0.5 : 1)
b2 vdd out2 i = 5u * v(vdd) / 1.5 * (time > 0 ? 0.5 : 1)
b3 vdd out3 i = 5u * v(vdd) / 1.5 * (time > 0 ? 0.5 : 1)
b4 vdd out4 i = 5u * v(vdd) / 1.5 * (time > 0 ? 0.5 : 1)
.ends
