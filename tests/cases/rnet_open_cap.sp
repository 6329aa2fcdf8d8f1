* the capacitor pairs without cbb
.subckt kc_amp_ccomp ccap ccan ccbp ccbn cbap cban cbbp cbbn b
cca ccap ccan 3.5p
ccb ccbp ccbn 3.5p
cba cbap cban 1.4p
.ends
.param r1p=20k r1n=20k r2p=200k r2n=200k r20p=400k r20n=400k r10q=2meg r10b=2meg
.param rcma=500k rcmb=500k rlga=500k rlgb=500k rca=15k rcb=15k
.include rnet_network.sp
.include rnet_core.sp
