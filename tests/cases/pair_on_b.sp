* pair stand-ins: B carries 2.00 % more current than A, each side a transconductance
* from its gate to the common source
.subckt kc_pair_s da db ga gb s b
gsa da s ga s 50u
gsb db s gb s 51u
.ends
.subckt kc_pair_m da db ga gb s b
gsa da s ga s 100u
gsb db s gb s 102u
.ends
.subckt kc_pair_l da db ga gb s b
gsa da s ga s 25u
gsb db s gb s 25.5u
.ends
.subckt kc_ppair_m da db ga gb s b
gsa s da s ga 50u
gsb s db s gb 51u
.ends
