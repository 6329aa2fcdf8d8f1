* kc_amp_core, a hand-written stand-in for an extraction
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
Cw0 a b 300f
Cw1 c 0 100f
.ends kc_amp_core
