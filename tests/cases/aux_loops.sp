* local-loop stand-ins: a current-driven auxiliary loop and a voltage-driven balance loop
.subckt kc_amp_core zp zn q qd outp outn vcm pb pbd ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
* auxiliary loop: a pole at 10 kHz, then 1 mS drawing current from qd, 1 Meg beside it
eauxsense auxa vss q vss 1
rauxpole auxa auxb 1k
cauxpole auxb vss {1/(6.283185307*1e3*10e3)}
gaux qd vss auxb vss 1m
raux qd vss 1meg

* balance loop: a pole at 20 kHz, then -50 behind 10k into pbd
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
* sense loads
rq q vss 100k
cq q vss 1p
rpb pb vss 100k
cpb pb vss 20p

* 0.3 mS of the input common mode into q
gcommonp vss q inp vss 0.15m
gcommonn vss q inn vss 0.15m

* outputs follow the inputs through 1k and 10n on outp, 1k and 20n on outn
efollowp followp vss inp vss 1
rfollowp followp outp 1k
cfollowp outp vss 10n
efollown follown vss inn vss 1
rfollown follown outn 1k
cfollown outn vss 20n
.ends
