* kc_amp_rnet stand-in: ideal resistors of the values its case sets
.subckt kc_amp_rnet inp inn zp zn q outp outn vcm pb vss
rinp inp zp {r1p}
rinn inn zn {r1n}
rfeedbackp zp outn {r2p}
rfeedbackn zn outp {r2n}
rsensep inp q {r20p}
rsensen inn q {r20n}
rq vcm q {r10q}
rbalance vcm pb {r10b}
.ends
