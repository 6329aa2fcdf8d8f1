* stand-in for kc_amp in ideal elements: the network, a fixed icm into each z, a
* core of gain block_a0 with poles at block_fp1 and block_fp2, and each output
* limited block_top_ below vdd and block_bottom_ above vss as the behavioural
* model limits it; the test that includes it sets every block_ parameter
.subckt kc_amp inp inn outp outn vcm ibias vdd vss trim_sign trim0 trim1 trim2 trim3 trim4 trim5
voffset ip inp {block_vos}
rinp ip zp {block_r1}
rinn inn zn {block_r1}
rfbp zp outn {block_r2}
rfbn zn outp {block_r2}
izp vdd zp {block_icm}
izn vdd zn {block_icm}
rbias ibias vss {block_vgs / 5u}
iquiet vdd vss {block_iq}

gpole1 0 d1 zp zn {block_a0 * 1m}
rpole1 d1 0 1k
cpole1 d1 0 {1 / (6.283185307 * 1k * block_fp1)}
gpole2 0 d2 d1 0 1m
rpole2 d2 0 1k
cpole2 d2 0 {1 / (6.283185307 * 1k * block_fp2)}

bsp sp vss v = {0.5 * (v(vdd, vss) - block_top_p + block_bottom_p) + soft(v(vcm, vss) + block_vocm_err + v(d2) / 2 - 0.5 * (v(vdd, vss) - block_top_p + block_bottom_p), 0.5 * (v(vdd, vss) - block_top_p - block_bottom_p))}
bsn sn vss v = {0.5 * (v(vdd, vss) - block_top_n + block_bottom_n) + soft(v(vcm, vss) + block_vocm_err - v(d2) / 2 - 0.5 * (v(vdd, vss) - block_top_n + block_bottom_n), 0.5 * (v(vdd, vss) - block_top_n - block_bottom_n))}
rsp sp outp 100
rsn sn outn 100
.ends kc_amp

.func soft(x, h) {x / pwr(1 + ((x / h) * (x / h)) ** 4, 0.125)}
