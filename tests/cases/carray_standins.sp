* cap_cmim array stand-ins: 100 fF a unit, capacitor k off its count by ek
.subckt kc_carray_s c10p c10n c1p c1n b
ca c10p c10n {1000f * (1 + e1)}
cb c1p c1n {100f * (1 + e2)}
.ends
.subckt kc_carray_m c20p c20n c2p c2n b
ca c20p c20n {2000f * (1 + e1)}
cb c2p c2n {200f * (1 + e2)}
.ends
.subckt kc_carray_l c10p c10n c4p c4n c2p c2n b
ca c10p c10n {1000f * (1 + e1)}
cb c4p c4n {400f * (1 + e2)}
cc c2p c2n {200f * (1 + e3)}
.ends
.subckt kc_carray_r2 c20p c20n c2p c2n b
ca c20p c20n {2000f * (1 + e1)}
cb c2p c2n {200f * (1 + e2)}
.ends
.subckt kc_carray_r4 c10p c10n c4p c4n c2p c2n b
ca c10p c10n {1000f * (1 + e1)}
cb c4p c4n {400f * (1 + e2)}
cc c2p c2n {200f * (1 + e3)}
.ends
