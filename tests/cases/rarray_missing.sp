* rppd array stand-ins without kc_rarray_l
.subckt kc_rarray_s r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 1k
rb r2p r2n 10k
rc r20p r20n 20k
rd r100p r100n 100k
.ends
.subckt kc_rarray_m r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 1k
rb r2p r2n 10k
rc r20p r20n 20k
rd r100p r100n 100k
.ends
