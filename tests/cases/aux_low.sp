* local-loop stand-ins: the loops of aux_loops.sp with 7p on q, without its step paths
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
eauxsense auxa vss q vss 1
rauxpole auxa auxb 1k
cauxpole auxb vss {1/(6.283185307*1e3*10e3)}
gaux qd vss auxb vss 1m
raux qd vss 1meg

ebalsense bala vss pb vss 1
rbalpole bala balb 1k
cbalpole balb vss {1/(6.283185307*1e3*20e3)}
ebal balc vss balb vss -50
rbal balc pbd 10k

rzp zp vss 1meg
rzn zn vss 1meg
rbias ibias vss 100k
.ends

.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
rq q vss 100k
cq q vss 7p
rpb pb vss 100k
cpb pb vss 20p
routp outp vss 1meg
routn outn vss 1meg
.ends
