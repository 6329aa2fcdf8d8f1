* bias reference stand-in: outputs of 4.0, 5.0, 5.5 and 6.0 uA at 1.5 V and 0.75 V, each
* 2 % more over the 0.3 V from 1.35 V to 1.65 V and 1 % less over the 0.5 V from 0.5 V
* to 1.0 V at its output, and 10 uA of its own from vdd
.subckt kc_bias out1 out2 out3 out4 vdd vss
b1 vdd out1 i = 4.0u * (1 + 0.02 * (v(vdd) - 1.5) / 0.3) * (1 - 0.01 * (v(out1) - 0.75) / 0.5)
b2 vdd out2 i = 5.0u * (1 + 0.02 * (v(vdd) - 1.5) / 0.3) * (1 - 0.01 * (v(out2) - 0.75) / 0.5)
b3 vdd out3 i = 5.5u * (1 + 0.02 * (v(vdd) - 1.5) / 0.3) * (1 - 0.01 * (v(out3) - 0.75) / 0.5)
b4 vdd out4 i = 6.0u * (1 + 0.02 * (v(vdd) - 1.5) / 0.3) * (1 - 0.01 * (v(out4) - 0.75) / 0.5)
rown vdd vss 150k
.ends
