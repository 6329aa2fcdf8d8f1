ratios of the amplifier's drawn passives: R1, R2 and the sense resistors of the network, and the core's resistor and capacitor pairs
* every terminal of the network is held at one voltage and one node at a time is
* stepped by 10 mV, so each resistor reads from the current of the source at its far end
.param vdd=1.5
.param base={vdd/2}

vground vss 0 0
vbase common 0 {base}
vinp inp common 0
vinn inn common 0
vzp zp common 0
vzn zn common 0
vq q common 0
voutp outp common 0
voutn outn common 0
vvcm vcm common 0
vpb pb common 0
xrnet inp inn zp zn q outp outn vcm pb vss kc_amp_rnet

* the core's resistor pairs, each across 10 mV with its own current probe
vhigh high common 10m
vrcma rcma common 0
vrcmb rcmb common 0
vrlga rlga common 0
vrlgb rlgb common 0
vrca rca common 0
vrcb rcb common 0
xrcore high rcma high rcmb high rlga high rlgb common common common common vss kc_amp_rcore
xrcomp high rca high rcb vss kc_amp_rcomp

* the capacitor pairs, each top plate driven at 1 MHz with its bottom plate probed
vcc_top cc_top 0 dc 0 ac 1
vcca cca 0 0
vccb ccb 0 0
vcba cba 0 0
vcbb cbb 0 0
xccompp cc_top cca cc_top cba vss kc_amp_ccompp
xccompn cc_top ccb cc_top cbb vss kc_amp_ccompn

.control
* each run's figures are kept as variables, since plots are numbered from the
* first analysis of the whole run
op
let value = i(vrcma)
set rcma = "$&value"
let value = i(vrcmb)
set rcmb = "$&value"
let value = i(vrlga)
set rlga = "$&value"
let value = i(vrlgb)
set rlgb = "$&value"
let value = i(vrca)
set rca = "$&value"
let value = i(vrcb)
set rcb = "$&value"

alter vzp dc = 10m
op
let value = 10m / abs(i(vinp))
set r1p = "$&value"
let value = 10m / abs(i(voutn))
set r2p = "$&value"
alter vzp dc = 0

alter vzn dc = 10m
op
let value = 10m / abs(i(vinn))
set r1n = "$&value"
let value = 10m / abs(i(voutp))
set r2n = "$&value"
alter vzn dc = 0

alter vq dc = 10m
op
let value = 10m / abs(i(vinp))
set r20p = "$&value"
let value = 10m / abs(i(vinn))
set r20n = "$&value"
let value = 10m / abs(i(vvcm))
set r10q = "$&value"
alter vq dc = 0

alter vpb dc = 10m
op
let value = 10m / abs(i(vvcm))
set r10b = "$&value"

ac lin 1 1meg 1meg
let cc_pct = 100 * abs(mag(i(vcca)) / mag(i(vccb)) - 1)
let cbat_pct = 100 * abs(mag(i(vcba)) / mag(i(vcbb)) - 1)

* errors against the dictionary's ratios: R2 = 10 R1, sense 20 R1, replicas 10 R2
let r2 = ($r2p + $r2n) / 2
let r2r1_p_pct = 100 * abs($r2p / $r1p / 10 - 1)
let r2r1_n_pct = 100 * abs($r2n / $r1n / 10 - 1)
let r1_pct = 100 * abs($r1p / $r1n - 1)
let r20_pct = 100 * abs($r20p / $r20n - 1)
let r10q_pct = 100 * abs($r10q / (10 * r2) - 1)
let r10b_pct = 100 * abs($r10b / (10 * r2) - 1)
let rcm_pct = 100 * abs($rcma / $rcmb - 1)
let rlarge_pct = 100 * abs($rlga / $rlgb - 1)
let rc_pct = 100 * abs($rca / $rcb - 1)

* the largest, pairwise
let err_pct = r2r1_p_pct
foreach name r2r1_n_pct r1_pct r20_pct r10q_pct r10b_pct rcm_pct rlarge_pct rc_pct cc_pct cbat_pct
  let err_pct = (err_pct + $name + abs(err_pct - $name)) / 2
end
print r2r1_p_pct r2r1_n_pct r1_pct r20_pct r10q_pct r10b_pct rcm_pct rlarge_pct rc_pct cc_pct cbat_pct err_pct
.endc
.end
