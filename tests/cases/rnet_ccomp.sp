* kc_amp_ccomp stand-in: ideal capacitors of the values its case sets, top plate first
.subckt kc_amp_ccomp ccap ccan ccbp ccbn cbap cban cbbp cbbn b
cca ccap ccan {cca}
ccb ccbp ccbn {ccb}
cba cbap cban {cba}
cbb cbbp cbbn {cbb}
.ends
