* amplifier stand-in: outp - outn = 7 (vd + 3m)
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
bp outp vss v = v(vcm) + 3.5 * (v(inp, inn) + 3m)
bn outn vss v = v(vcm) - 3.5 * (v(inp, inn) + 3m)
.ends
