* amplifier stand-in: gain 10 on vd + k vd^3, split evenly about vcm
.subckt kc_amp inp inn outp outn vcm ibias vdd vss
.param k=2
rbias ibias vss 100k
bp outp vss v = v(vcm) + 5 * (v(inp, inn) + k * v(inp, inn) * v(inp, inn) * v(inp, inn))
bn outn vss v = v(vcm) - 5 * (v(inp, inn) + k * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends
