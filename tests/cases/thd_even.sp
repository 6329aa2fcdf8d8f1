* amplifier stand-in: gain 10 with 20 vd^2 on both outputs, which cancels in outp - outn
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
bp outp vss v = v(vcm) + 5 * v(inp, inn) + 20 * v(inp, inn) * v(inp, inn)
bn outn vss v = v(vcm) - 5 * v(inp, inn) + 20 * v(inp, inn) * v(inp, inn)
.ends
