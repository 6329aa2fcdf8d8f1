* kc_amp, a hand-written stand-in for an extraction
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
X0 a b vss rppd l=1u w=0.5u
Cw0 xcore_x xcore_xn 2f
Cw1 xcore_x vss 3e-15
Cw2 xcore_xn vss 4.5e-15
Cw3 outp outn 1.5f
Cw4 outp vss 10f
Cw5 outn vss 12e-15
Cw6 zp vss 0.5p
Cw7 zn zp 250f
C8 zn vss 0.2p
.ends kc_amp
