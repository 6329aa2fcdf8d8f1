* the network without R2 from zp to outn, so outn floats on that side
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k cca=3.5p ccb=3.5p cba=1.4p cbb=1.4p
.include rnet_core.sp
.include rnet_ccomp.sp
.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
rinp inp zp 20k
rinn inn zn 20k
rfeedbackn zn outp 200k
rsensep inp q 400k
rsensen inn q 400k
rq vcm q 2meg
rbalance vcm pb 2meg
.ends
