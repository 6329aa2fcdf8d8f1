* the network without 20 R1 from inn to q
.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
rinp inp zp 20k
rinn inn zn 20k
rfeedbackp zp outn 200k
rfeedbackn zn outp 200k
rsensep inp q 400k
rq vcm q 2meg
rbalance vcm pb 2meg
.ends
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k cca=3.5p ccb=3.5p cba=1.4p cbb=1.4p
.include rnet_core.sp
.include rnet_ccomp.sp
