* kc_amp_rnet, a hand-written stand-in for an extraction
.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
C0 r s 83e-15
.ends kc_amp_rnet
