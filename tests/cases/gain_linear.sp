* amplifier stand-in: open-loop gain 500 from z to the outputs in its own gain-10 network
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
rbias ibias vss 100k
r1p inp zp 20k
r1n inn zn 20k
r2p zp outn 200k
r2n zn outp 200k
ep outp vcm zp zn 250
en outn vcm zp zn -250
.ends
