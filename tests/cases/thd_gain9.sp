* amplifier stand-in: gain 9, linear
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
ep outp vcm inp inn 4.5
en outn vcm inp inn -4.5
.ends
