* amplifier stand-in: outp - outn = 10 vd + (-1e-3) vc, vc the input common mode from vcm
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
bp outp vss v = v(vcm) + (10 * v(inp, inn) + (-1e-3) * ((v(inp) + v(inn)) / 2 - v(vcm))) / 2
bn outn vss v = v(vcm) - (10 * v(inp, inn) + (-1e-3) * ((v(inp) + v(inn)) / 2 - v(vcm))) / 2
.ends
