* pair stand-ins: A carries 2.00 % more current than B, each side a transconductance
* from its gate to the common source
.subckt kc_pair_s da db ga gb s b
gsa da s ga s 51u
gsb db s gb s 50u
.ends
.subckt kc_pair_m da db ga gb s b
gsa da s ga s 102u
gsb db s gb s 100u
.ends
.subckt kc_pair_l da db ga gb s b
gsa da s ga s 25.5u
gsb db s gb s 25u
.ends
.subckt kc_ppair_m da db ga gb s b
gsa s da s ga 51u
gsb s db s gb 50u
.ends
