# Review table

Each finding of the design review, and each case of the second review of the plan, is listed with the test or run that closes it. A finding is closed only when that test or run exists and passes on the current build.

## Design review

| id | finding | closed by | state |
|---|---|---|---|
| DR1 | output common mode does not follow VDD, rppd or vcm | vocm_err_mv at every corner, crossings at 1.35 V, 1.65 V and vcm of 0.65 V and 0.85 V | open, amplifier benches and crossings study |
| DR2 | unbuilt rows under own keys turn OPEN into FAIL | `.ci/run` green with every unbuilt row under NAME:spec:ROW in signoff/pending | closed, `signoff run signoff/kc_prims.toml` ends in SIGNOFF OPEN with only listed rows open |
| DR3 | a strap across one RCM leaves the gain | faults rcm_short (lvs and spec:gain_db) | open, amplifier faults |
| DR4 | Cc/10 crashes the generator or hides a negative phase margin | fault cc_tenth, three-pole stand-in of the stb bench | open, amplifier benches and faults; the cap_cmim array already builds a capacitor of ten units beside one of a single unit (kc_carray_s) |
| DR5 | ICM, R1 and the current row disagree | sizing report with current by branch at ff_0, iq_ua at every corner | open, sizing study |
| DR6 | the committed LEF is the built one | [[rebuilt]] comparing lef/*.lef with build/lef/*.lef | open, LEF views |
| DR7 | the gain-1 slew bench pins the outputs | slew bench prints vocm_v within 100 mV of vcm | open, amplifier benches |
| DR8 | single-ended PSRR measures the common-mode slope | psrr bench on the differential output, slope printed apart | open, amplifier benches |
| DR9 | the amplifier steps and CI do not fit their budgets | `.ci/run` prints the time of each sign-off run and its own total | closed, times printed by every CI run |
| DR10 | Magic omits EXTBlock over rppd | LVS of every rarray cell | closed, the build adds 111/0 over every rppd body and signoff's lvs passes kc_rarray_s, kc_rarray_m and kc_rarray_l; a build without the boxes failed lvs with "the resistor has no EXTBlock (111/0), so it is no device" |

## Second review of the plan

The four cases were found by reading the plan. None of the parts that cases 1 to 3 concern is built, so nothing was simulated for them. Each was checked against the plan's equations as described.

| id | case | held for the plan | state |
|---|---|---|---|
| SR1 | the auxiliary loop has no compensation and no stability bench, so an oscillating block can pass every row | yes, no bench probes the loop through Vo1 and Q, and the sizing list compensates only the main amplifier | not built yet, pending row kutro:bench:aux_loop |
| SR2 | both common-mode rejection rows run without mismatch, which is what limits them | yes, the input error is d or e per volt of input common mode, so CMRR is about 1/d, and 4.5 mV um over 1000 um2 at gm/ID of 10 gives d of 0.14 % (57 dB at one sigma) | not built yet, pending row kutro:bench:cm_rejection_mismatch |
| SR3 | with the auxiliary-unit balance the vcm pin has no effect on the output common mode | yes, a sink of ICM/11 gives (R1 + R2) ICM/11 = R1 ICM with R2 = 10 R1, and the network equation then reduces to Vo = VCMinp | not built yet, pending row kutro:bench:op_vcm_apart |
| SR4 | nothing checks that matched devices are drawn common-centroid | yes, LVS, DRC, the protection check and the ratio benches all pass an AABB pair | fixed, `make check-centroid` holds every pair, mirror, rppd array and cap_cmim array, with single units in pairs about the centre and one current direction for every transistor group, and the faults pair_aabb, rarray_shifted, carray_sorted, mirror_singles_end and alternate_direction break one pattern each and are caught in `signoff run signoff/kc_prims.toml` |

### Rules for the parts not built yet

- The auxiliary amplifier carries its own compensation. A bench measures the phase margin of the loop through Vo1 and Q, at least 45 deg at every corner, and a common-mode input step must settle at q and at both outputs.
- cmrr and threein also run with the kit's mismatch sections, held to 60 dB at mean minus 3 sigma. The sizing study budgets the mismatch of the two ten-unit replicas and of the two R1 against 0.1 %.
- The balance sink uses the replica scheme, and kc_amp_core gets the vcm connection that it needs. The op bench also runs with the inputs at 0.75 V and vcm at 0.65 V and at 0.85 V, held to 100 mV.
- Every pair, mirror, rppd array and cap_cmim array passes the centroid check on its extracted layout, and each new primitive adds a planted fault that breaks its pattern.
