* the capacitor pairs without cbb
.subckt kc_amp_ccompp ccp ccn cbatp cbatn b
cca ccp ccn 3.5p
cba cbatp cbatn 1.4p
.ends
.subckt kc_amp_ccompn ccp ccn cbatp cbatn b
ccb ccp ccn 3.5p
.ends
.param r1p=20k r1n=20k r2p=200k r2n=200k r20p=400k r20n=400k r10q=2meg r10b=2meg
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k
.include rnet_network.sp
.include rnet_core.sp
