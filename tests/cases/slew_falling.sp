* core stand-in: 0.4 mS from zp - zn into 1 pF, the current held to 1.5 uA charging and
* 3 uA discharging; the outputs 50 mV below vcm, split evenly about it
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
bdrive vss x i = min(max(0.4m * v(zp, zn), -3u), 1.5u)
cx x vss 1p
rx x vss 1g
bp outp vss v = v(vcm) - 0.05 + v(x) / 2
bn outn vss v = v(vcm) - 0.05 - v(x) / 2
rbias ibias vss 100k
.ends
