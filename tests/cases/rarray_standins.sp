* rppd array stand-ins: R2 off its ratio to R1 by ea, 10R2 off its ratio to 20R1 by eb
.subckt kc_rarray_s r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 1k
rb r2p r2n {10k * (1 + ea)}
rc r20p r20n 20k
rd r100p r100n {100k * (1 + eb)}
.ends
.subckt kc_rarray_m r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 2k
rb r2p r2n {20k * (1 + ea)}
rc r20p r20n 40k
rd r100p r100n {200k * (1 + eb)}
.ends
.subckt kc_rarray_l r1p r1n r2p r2n r20p r20n r100p r100n b
ra r1p r1n 5k
rb r2p r2n {50k * (1 + ea)}
rc r20p r20n 100k
rd r100p r100n {500k * (1 + eb)}
.ends
