* pair stand-ins with threshold offsets: A needs 3 mV more gate than B at size s, B 1.5 mV
* more than A at size m, A 0.5 mV more at size l, and the pmos A 2 mV more below its source;
* each side a transconductance from its gate, less the offset, to the common source
.subckt kc_pair_s da db ga gb s b
vta ga xa 3m
gsa da s xa s 50u
gsb db s gb s 50u
.ends
.subckt kc_pair_m da db ga gb s b
vtb gb xb 1.5m
gsa da s ga s 100u
gsb db s xb s 100u
.ends
.subckt kc_pair_l da db ga gb s b
vta ga xa 0.5m
gsa da s xa s 20u
gsb db s gb s 20u
.ends
.subckt kc_ppair_m da db ga gb s b
vta xa ga 2m
gsa s da s xa 50u
gsb s db s gb 50u
.ends
