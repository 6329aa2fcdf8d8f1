* kc_amp_core, a hand-written stand-in for an extraction
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss
Cw0 a b 300f
Cw1 c 0 100f
.ends kc_amp_core
