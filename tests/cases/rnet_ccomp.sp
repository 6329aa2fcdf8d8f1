* kc_amp_ccompp and kc_amp_ccompn stand-ins: ideal capacitors of the values its case
* sets, top plate first
.subckt kc_amp_ccompp ccp ccn cbatp cbatn b
cca ccp ccn {cca}
cba cbatp cbatn {cba}
.ends
.subckt kc_amp_ccompn ccp ccn cbatp cbatn b
ccb ccp ccn {ccb}
cbb cbatp cbatn {cbb}
.ends
