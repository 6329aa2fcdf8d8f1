* amplifier stand-in: gain 10 on vd + 8 vd^3, split evenly about vcm
.subckt kc_amp inp inn outp outn vcm ibias vdd vss
rbias ibias vss 100k
bp outp vss v = v(vcm) + 5 * (v(inp, inn) + 8 * v(inp, inn) * v(inp, inn) * v(inp, inn))
bn outn vss v = v(vcm) - 5 * (v(inp, inn) + 8 * v(inp, inn) * v(inp, inn) * v(inp, inn))
.ends
