* amplifier stand-in: a gain of 4, then 5k in series with each output; the bias held by a source
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
vbias ibias vss 0.5
ep drivep vcm inp inn 2
en driven vcm inp inn -2
rseriesp drivep outp 5k
rseriesn driven outn 5k
.ends
