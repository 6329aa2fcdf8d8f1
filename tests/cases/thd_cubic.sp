* amplifier stand-in: gain 10 on vd + k vd^3, split evenly about vcm
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
.param k=2
rbias ibias vss 100k
bp outp vss v = v(vcm) + 5 * (v(inp, inn) + k * v(inp, inn) * v(inp, inn) * v(inp, inn))
bn outn vss v = v(vcm) - 5 * (v(inp, inn) + k * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends
