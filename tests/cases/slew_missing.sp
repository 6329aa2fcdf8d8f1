* core stand-ins without kc_amp_core
.subckt kc_amp inp inn outp outn vcm ibias vdd vss
rbias ibias vss 100k
.ends
