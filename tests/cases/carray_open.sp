* cap_cmim array stand-ins with the single unit missing at size s and the two-unit capacitor in four rows
.param e1=0 e2=0 e3=0
.subckt kc_carray_s c10p c10n c1p c1n b
ca c10p c10n 1000f
.ends
.subckt kc_carray_m c20p c20n c2p c2n b
ca c20p c20n 2000f
cb c2p c2n 200f
.ends
.subckt kc_carray_l c10p c10n c4p c4n c2p c2n b
ca c10p c10n 1000f
cb c4p c4n 400f
cc c2p c2n 200f
.ends
.subckt kc_carray_r2 c20p c20n c2p c2n b
ca c20p c20n 2000f
cb c2p c2n 200f
.ends
.subckt kc_carray_r4 c10p c10n c4p c4n c2p c2n b
ca c10p c10n 1000f
cb c4p c4n 400f
.ends
