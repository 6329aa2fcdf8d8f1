* 20 R1 from inn to q 1 % low
.param r1p=20k r1n=20k r2p=200k r2n=200k r20p=400k r20n=396k r10q=2meg r10b=2meg
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k cca=3.5p ccb=3.5p cba=1.4p cbb=1.4p
.include rnet_network.sp
.include rnet_core.sp
.include rnet_ccomp.sp
