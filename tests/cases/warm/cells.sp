* stand-in hierarchy of the warm start's tests: a latch of two inverters with two
* stable states, inside a block and a top cell as the amplifier's core sits in kc_amp

* the kit's oxide factors at the typical corner, which the warm decks read
.param sg13g2_hv_nmos_toxo=1 sg13g2_hv_pmos_toxo=1
.subckt warm_latch a b vdd
binva ao 0 v = v(vdd) / 2 * (1 - tanh(20 * (v(b) - v(vdd) / 2)))
ra ao a 1k
binvb bo 0 v = v(vdd) / 2 * (1 - tanh(20 * (v(a) - v(vdd) / 2)))
rb bo b 1k
.ends warm_latch

.subckt warm_top out vdd
xlatch out inner vdd warm_latch
rout inner 0 1meg
.ends warm_top
