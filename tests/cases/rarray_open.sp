* rppd array stand-ins with 10R2 missing at size m
.param ea=0 eb=0
.subckt kc_rarray_s r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 1k
rb r2p r2n 10k
rc r20p r20n 20k
rd r100p r100n 100k
.ends
.subckt kc_rarray_m r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 2k
rb r2p r2n 20k
rc r20p r20n 40k
.ends
.subckt kc_rarray_l r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 5k
rb r2p r2n 50k
rc r20p r20n 100k
rd r100p r100n 500k
.ends
