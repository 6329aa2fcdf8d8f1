* amplifier stand-ins without kc_amp
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
.ends
