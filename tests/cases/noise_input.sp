* amplifier stand-in: 10k in series with inp ahead of a gain of 10; the bias held by a source
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
vbias ibias vss 0.5
rseries inp inseries 10k
ep outp vcm inseries inn 5
en outn vcm inseries inn -5
.ends
