* amplifier stand-in: psrr_vdd.sp with 0.2 vdd on both outputs
* outputs referred to ground, so the rails reach them only through the terms written
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
bp outp 0 v = v(vcm) + 0.2 * (v(vdd) - 1.5) + (6 * v(inp, inn) + 1e-3 * v(vdd) + 1e-6 * v(vss)) / 2
bn outn 0 v = v(vcm) + 0.2 * (v(vdd) - 1.5) - (6 * v(inp, inn) + 1e-3 * v(vdd) + 1e-6 * v(vss)) / 2
.ends
