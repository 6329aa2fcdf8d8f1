* amplifier stand-in: outp - outn = 10.2 (inp - vcm) - 10 (inn - vcm)
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
bp outp vss v = v(vcm) + (10.2 * v(inp, vcm) - 10 * v(inn, vcm)) / 2
bn outn vss v = v(vcm) - (10.2 * v(inp, vcm) - 10 * v(inn, vcm)) / 2
.ends
