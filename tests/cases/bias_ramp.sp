* bias reference stand-in that follows its supply: each output 5 uA times vdd / 1.5 V,
* so a 10 us ramp to 1.5 V brings it to 90 % at 9 us
.subckt kc_bias out1 out2 out3 out4 vdd vss
b1 vdd out1 i = 5u * v(vdd) / 1.5
b2 vdd out2 i = 5u * v(vdd) / 1.5
b3 vdd out3 i = 5u * v(vdd) / 1.5
b4 vdd out4 i = 5u * v(vdd) / 1.5
.ends
