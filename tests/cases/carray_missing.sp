* cap_cmim array stand-ins without kc_carray_m
.subckt kc_carray_s c10p c10n c1p c1n b
ca c10p c10n 1000f
cb c1p c1n 100f
.ends
.subckt kc_carray_l c10p c10n c4p c4n c2p c2n b
ca c10p c10n 1000f
cb c4p c4n 400f
cc c2p c2n 200f
.ends
