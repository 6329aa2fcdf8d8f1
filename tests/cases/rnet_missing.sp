* every cell but kc_amp_rnet
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k cca=3.5p ccb=3.5p cba=1.4p cbb=1.4p
.include rnet_core.sp
.include rnet_ccomp.sp
