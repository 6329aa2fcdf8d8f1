* amplifier stand-ins without kc_amp
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss
rbias ibias vss 100k
.ends
