# Review table

Each finding of the design review, and each case of the second review of the plan, is listed with the test or run that closes it. A finding is closed only when that test or run exists and passes on the current build.

## Design review

| id | finding | closed by | state |
|---|---|---|---|
| DR1 | output common mode does not follow VDD, rppd or vcm | vocm_err_mv at every corner, crossings at 1.35 V, 1.65 V and vcm of 0.65 V and 0.85 V | partly closed on the schematic: the replica balance is drawn, and `signoff run signoff/kc_amp.toml` holds vocm_err_mv within 17.2 mV and vocm_err_vcm_mv (vcm at 0.65 V and 0.85 V) within 29.7 mV at all 15 corners; the crossings at 1.35 V and 1.65 V and the extracted netlist are open |
| DR2 | unbuilt rows under own keys turn OPEN into FAIL | `.ci/run` green with every unbuilt row under NAME:spec:ROW in signoff/pending | closed, `signoff run signoff/kc_prims.toml` ends in SIGNOFF OPEN with only listed rows open |
| DR3 | a strap across one RCM leaves the gain | faults rcm_short (lvs and spec:gain_db) | open, it needs the core's layout; the stb bench lists its crossing measures in may_fail, and its stand-in whose loop gain never reaches 0 dB still prints gain_db (tests/bench_stb.test) |
| DR4 | Cc/10 crashes the generator or hides a negative phase margin | fault cc_tenth, three-pole stand-in of the stb bench | closed on the schematic: Cc is ten cap_cmim units, the fault cc_tenth cuts it to one unit in the built dictionary and is caught by pm_deg/schematic (17.5 deg at tt_27 by `signoff sim` of stb on a copy with the fault built), and the stb bench reads its three-pole stand-in as a negative margin (tests/bench_stb.test); the layout of Cc is open |
| DR5 | ICM, R1 and the current row disagree | sizing report with current by branch at ff_0, iq_ua at every corner | closed on the schematic: R1 is 20 kOhm with VDD - VDDP of 0.35 V, ICM is 22 uA, docs/kc_amp-sizing.md gives 110 uA by branch at ff_0, and iq_ua reads at most 107.8 uA at all 15 corners |
| DR6 | the committed LEF is the built one | [[rebuilt]] comparing lef/*.lef with build/lef/*.lef | open, LEF views |
| DR7 | the gain-1 slew bench pins the outputs | slew bench prints vocm_v within 100 mV of vcm | open, amplifier benches |
| DR8 | single-ended PSRR measures the common-mode slope | psrr bench on the differential output, slope printed apart | open, amplifier benches |
| DR9 | the amplifier steps and CI do not fit their budgets | `.ci/run` prints the time of each sign-off run and its own total | closed, times printed by every CI run |
| DR10 | Magic omits EXTBlock over rppd | LVS of every rarray cell | closed, the build adds 111/0 over every rppd body and signoff's lvs passes kc_rarray_s, kc_rarray_m and kc_rarray_l; a build without the boxes failed lvs with "the resistor has no EXTBlock (111/0), so it is no device" |

## Second review of the plan

The four cases were found by reading the plan and checked against its equations. Cases 1 and 3 are now simulated on the amplifier's schematic; case 2 has its budget in the sizing report.

| id | case | held for the plan | state |
|---|---|---|---|
| SR1 | the auxiliary loop has no compensation and no stability bench, so an oscillating block can pass every row | yes, no bench probes the loop through Vo1 and Q, and the sizing list compensates only the main amplifier | closed on the schematic: both local loops have one slow node and their own capacitor, benches/aux.sp probes each loop between drive output and sense input, aux_pm_deg reads at least 70.3 deg at all 15 corners, and after a 100 mV common-mode step q and both outputs drift by less than 0.1 mV over the last 5 us of 30 us at tt_27 (the output common mode, with no feedback of its own, settles in a few us); its calibration is tests/bench_aux.test |
| SR2 | both common-mode rejection rows run without mismatch, which is what limits them | yes, the input error is d or e per volt of input common mode, so CMRR is about 1/d, and 4.5 mV um over 1000 um2 at gm/ID of 10 gives d of 0.14 % (57 dB at one sigma) | budget written, runs open: docs/kc_amp-sizing.md gives d of 0.31 % and e of 0.086 % at one sigma and the area for 0.1 %; the Monte Carlo rows need the cmrr bench, pending row kutro:stretch:cmrr_mc_db |
| SR3 | with the auxiliary-unit balance the vcm pin has no effect on the output common mode | yes, a sink of ICM/11 gives (R1 + R2) ICM/11 = R1 ICM with R2 = 10 R1, and the network equation then reduces to Vo = VCMinp | closed on the schematic: the replica balance is drawn, benches/op.sp takes vicm and vcm apart, and vocm_err_vcm_mv reads within 29.7 mV at all 15 corners with vcm at 0.65 V and 0.85 V |
| SR4 | nothing checks that matched devices are drawn common-centroid | yes, LVS, DRC, the protection check and the ratio benches all pass an AABB pair | fixed, `make check-centroid` holds every pair, mirror, rppd array and cap_cmim array, with single units in pairs about the centre and one current direction for every transistor group, and the faults pair_aabb, rarray_shifted, carray_sorted, mirror_singles_end and alternate_direction break one pattern each and are caught in `signoff run signoff/kc_prims.toml` |

### Rules for the parts not built yet

- cmrr and threein also run with the kit's mismatch sections, held to 60 dB at mean minus 3 sigma. The sizing study budgets the mismatch of the two ten-unit replicas and of the two R1 against 0.1 %.
- Every pair, mirror, rppd array and cap_cmim array passes the centroid check on its extracted layout, and each new primitive adds a planted fault that breaks its pattern.
