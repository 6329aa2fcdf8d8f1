* pair stand-ins: unequal errors, 0.50 % on A at size s, 1.50 % on B at size m, none at size l
.subckt kc_pair_s da db ga gb s b
gsa da s ga s 50.25u
gsb db s gb s 50u
.ends
.subckt kc_pair_m da db ga gb s b
gsa da s ga s 50u
gsb db s gb s 50.75u
.ends
.subckt kc_pair_l da db ga gb s b
gsa da s ga s 50u
gsb db s gb s 50u
.ends
.subckt kc_ppair_m da db ga gb s b
gsa s da s ga 50u
gsb s db s gb 50u
.ends
