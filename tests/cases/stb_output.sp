* core stand-ins: stb_two_pole.sp with 220k out
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
e1 a 0 zp zn 1
r1 a b 1k
c1 b 0 {1/(6.283185307*1e3*1e3)}
e2 c 0 b 0 1
r2 c d 1k
c2 d 0 {1/(6.283185307*1e6*1e3)}
ep xp vcm d 0 500
en xn vcm d 0 -500
rp xp outp 220k
rn xn outn 220k
rq q qd 1
rb pb pbd 1
rbias ibias vss 1meg
.ends

.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
r1p inp zp 20k
r1n inn zn 20k
r2p zp outn 200k
r2n zn outp 200k
rq q 0 1meg
rb pb 0 1meg
.ends
