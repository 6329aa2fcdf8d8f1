* amplifier stand-in: outputs 25 mV below vcm, vdd / 12k through the core
.subckt op_divider vdd vss
rtop vdd vddp 6k
rbottom vddp vss 6k
.ends

.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
xcore vdd vss op_divider
rbias ibias vss 100k

* held nodes and the resistor network, R1 = 20k and R2 = 200k
vzp zp vss 1.2
vzn zn vss 1.1
vq q vss 1.0
r1p inp zp 20k
r1n inn zn 20k
r2p zp outn 200k
r2n zn outp 200k
rsensep inp q 400k
rsensen inn q 400k
rsensecm vcm q 2meg

* outputs 0.2 V apart about vcm - 25 mV
voutp outp vcm 0.075
voutn outn vcm -0.125
.ends
