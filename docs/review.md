# Review table

Each finding of the design review, and each case of the second and third reviews, is listed with the test or run that closes it. A finding is closed only when that test or run exists and passes on the current build.

## Design review

| id | finding | closed by | state |
|---|---|---|---|
| DR1 | output common mode does not follow VDD, rppd or vcm | vocm_err_mv at every corner, crossings at 1.35 V, 1.65 V and vcm of 0.65 V and 0.85 V | partly closed on the schematic: the replica balance is drawn, and `signoff run signoff/kc_amp.toml` holds vocm_err_mv within 14.7 mV and vocm_err_vcm_mv (vcm at 0.65 V and 0.85 V) within 25.9 mV at all 15 corners; the crossings at 1.35 V and 1.65 V and the extracted netlist are open |
| DR2 | unbuilt rows under own keys turn OPEN into FAIL | `.ci/run` green with every unbuilt row under NAME:spec:ROW in signoff/pending | closed, `signoff run signoff/kc_prims.toml` ends in SIGNOFF OPEN with only listed rows open |
| DR3 | a strap across one RCM leaves the gain | faults rcm_short (lvs and spec:gain_db) | open, it needs the core's layout; the stb bench lists its crossing measures in may_fail, and its stand-in whose loop gain never reaches 0 dB still prints gain_db (tests/bench_stb.test) |
| DR4 | Cc/10 crashes the generator or hides a negative phase margin | fault cc_tenth, three-pole stand-in of the stb bench | closed on the schematic, Cc drawn: Cc is ten cap_cmim units in kc_amp_ccomp, drawn common-centroid beside Cbat and signed off with drc, lvs and pex; the rnet bench reads the two Cc within 0.003 % of each other (and the two Cbat within 0.006 %) on the extracted array at every corner; the fault cc_tenth cuts Cc to one unit in the built dictionary and is caught by pm_deg/schematic (8.0 deg to 11.3 deg over the 15 corners); the stb bench reads its three-pole stand-in as a negative margin (tests/bench_stb.test) |
| DR5 | ICM, R1 and the current row disagree | sizing report with current by branch at ff_0, iq_ua at every corner | closed on the schematic: R1 is 20 kOhm with VDD - VDDP of 0.40 V, ICM is 19.3 uA by the sizing and 19.7 uA by the op bench at tt_27, docs/kc_amp-sizing.md gives 104 uA by branch at ff_0, and iq_ua reads at most 102.0 uA at all 15 corners |
| DR6 | the committed LEF is the built one | [[rebuilt]] comparing lef/*.lef with build/lef/*.lef | closed: `make` writes build/lef/kc_amp.lef only, `make lef` copies it to the committed lef/kc_amp.lef, and signoff/kc_amp.toml compares the two with a [[rebuilt]] entry; with the committed height edited by 0.01 um, `signoff run signoff/kc_amp.toml --only rebuilt` failed with "lef/kc_amp.lef: differs from build/lef/kc_amp.lef" (a one-off run, the edit taken back) |
| DR7 | the gain-1 slew bench pins the outputs | slew bench prints vocm_v within 100 mV of vcm | closed on the schematic at the operating point: benches/slew.sp builds the gain-1 network from R2 = 200 kOhm with 20 R2 and 10 R2 on q and 10 R2 on pb; in the last `signoff run signoff/kc_amp.toml` vocm_v reads 0.746 V at tt_27, the pulses swing a 0.99 V differential step, and sr_v_us reads at least 2.10 V/us at all 15 corners. During the pulses class-AB rectification lifts the output common mode to 0.91 V (vocm_pulse_v at tt_27), 160 mV above vcm, which no common-mode feedback pulls back; read as the mean during the pulses, the finding is open |
| DR8 | single-ended PSRR measures the common-mode slope | psrr bench on the differential output, slope printed apart | closed on the schematic: benches/psrr.sp takes each rail on the differential output against the differential gain and prints vocm_slope and vocm_slope_vss apart (0.138 and 0.204 V/V at tt_27), and is calibrated on stand-ins with known coupling from each rail and a pure common-mode coupling (tests/bench_psrr.test); without mismatch both rows read above 239 dB |
| DR9 | the amplifier steps and CI do not fit their budgets | `.ci/run` prints the time of each sign-off run and its own total | closed, times printed by every CI run |
| DR10 | Magic omits EXTBlock over rppd | LVS of every rarray cell | closed: the build adds 111/0 over every rppd body, and signoff's lvs passes kc_rarray_s, kc_rarray_m and kc_rarray_l, and for the amplifier kc_amp_rcore, kc_amp_rcomp and kc_amp_rnet, whose GDS gets its arrays' EXTBlock boxes copied into their structures by kutro::amp_rnet; a build without the boxes failed lvs with "the resistor has no EXTBlock (111/0), so it is no device" |

## Second review of the plan

The four cases were found by reading the plan and checked against its equations. Cases 1 and 3 are now simulated on the amplifier's schematic; case 2 has its budget in the sizing report.

| id | case | held for the plan | state |
|---|---|---|---|
| SR1 | the auxiliary loop has no compensation and no stability bench, so an oscillating block can pass every row | yes, no bench probes the loop through Vo1 and Q, and the sizing list compensates only the main amplifier | closed on the schematic: both local loops have one slow node and their own capacitor, benches/aux.sp probes each loop between drive output and sense input, aux_pm_deg reads at least 59.4 deg at all 15 corners, and after a 100 mV common-mode step q moves by 27.4 mV and both outputs drift by less than 0.1 mV over the last 5 us of 30 us at tt_27 (the output common mode, with no feedback of its own, settles in a few us); its calibration is tests/bench_aux.test |
| SR2 | both common-mode rejection rows run without mismatch, which is what limits them | yes, the input error is d or e per volt of input common mode, so CMRR is about 1/d, and 4.5 mV um over 1000 um2 at gm/ID of 10 gives d of 0.14 % (57 dB at one sigma) | run, row missed: docs/kc_amp-sizing.md budgets d of 0.23 % and e of 0.121 % at one sigma (43.2 dB and 48.8 dB at three sigma), and the stretch row cmrr_mc_db reads 42.8 dB as mean less 3 sigma of 40 samples at tt_27 in the last `signoff run signoff/kc_amp.toml` (35.1 dB in the run before, whose devices were numbered otherwise, so each drew other mismatch); 60 dB would take 48 times the replicas' area or a trim, pending row kutro:stretch:cmrr_mc_db. The cmrr bench was calibrated on stand-ins of known leakage of each sign (tests/bench_cmrr.test), which found its common-mode drive at half the differential one |
| SR3 | with the auxiliary-unit balance the vcm pin has no effect on the output common mode | yes, a sink of ICM/11 gives (R1 + R2) ICM/11 = R1 ICM with R2 = 10 R1, and the network equation then reduces to Vo = VCMinp | closed on the schematic: the replica balance is drawn, benches/op.sp takes vicm and vcm apart, and vocm_err_vcm_mv reads within 25.9 mV at all 15 corners with vcm at 0.65 V and 0.85 V |
| SR4 | nothing checks that matched devices are drawn common-centroid | yes, LVS, DRC, the protection check and the ratio benches all pass an AABB pair | fixed, `make check-centroid` holds every pair, mirror, rppd array and cap_cmim array, with single units in pairs about the centre and one current direction for every transistor group, and the faults pair_aabb, rarray_shifted, carray_sorted, mirror_singles_end and alternate_direction break one pattern each and are caught in `signoff run signoff/kc_prims.toml` |

### Rules for the parts not built yet

- Every pair, mirror, rppd array and cap_cmim array passes the centroid check on its extracted layout, and each new primitive adds a planted fault that breaks its pattern.

## Third review

The third review read the plan for the core's and the top cell's layout against the specification and the benches, and simulated two bench figures a second way on the schematic. TR3 to TR6 concern the layout of the core and the top cell, which are both drawn.

| id | finding | closed by | state |
|---|---|---|---|
| TR1 | gain_db is taken with the outputs unloaded | the gain row taken in the gain-10 network, and a test against a closed-loop operating-point method within 0.5 dB | closed on the schematic: benches/stb.sp takes gain_db at 1 Hz as the differential output over v(zp) - v(zn) in the gain-10 network and prints the loop gain at unity feedback apart as gain_unloaded_db; benches/gain.sp takes the open-loop gain from operating points at +10 mV and -10 mV of differential input, and tests/gain.test (gain-schematic-tt27) holds the two within 0.5 dB at tt_27 (59.771 dB and 59.769 dB in the run that closed it), with cases 0.49 dB and 0.51 dB apart in both orders; the stand-in with an output resistance of 220k reads 60 dB at unity feedback and 53.55 dB against R2 (tests/bench_stb.test). In the last `signoff run signoff/kc_amp.toml`, on the core's extraction, gain_db reads at least 56.1 dB (fs_100) and gain_unloaded_db 60.6 dB to 66.8 dB |
| TR2 | thd_db is taken at 1.48 Vpp, not 1.5 Vpp | a drive that gives 1.5 Vpp of differential output at every corner, and a run that fails 1 % away | closed on the schematic: benches/thd.sp scales the drive by the closed-loop gain of an AC run at 10 kHz and fails the run when swing_vpp lies more than 1 % from 1.5 Vpp; stand-ins with a gain of 9 and with cubic terms 0.95 % and 1.05 % above and below are tests in tests/bench_thd.test. In the last `signoff run signoff/kc_amp.toml`, on the extraction of kc_amp, swing_vpp reads 1.4992 Vpp to 1.4999 Vpp and thd_db at most -85.1 dB (fs_100) |
| TR3 | cc_tenth stops being caught once the core is drawn | the fault held by spec:pm_deg on the extracted core, rebuilt through every layout that holds Cc | closed: the fault's script cuts Cc in the dictionary and runs `make all`, which draws kc_amp_ccomp and kc_amp_core again (the core's GDS depends in the Makefile on every group cell), and `signoff run signoff/kc_amp.toml --only faults` read pm_deg of 6.0 deg to 8.5 deg at the 15 corners on the extracted core, against at least 47.9 deg (ff_100) without the fault |
| TR4 | the core's wires cross the group cells' own metal | each group cell's metal kept as an obstruction, and drc and lvs of kc_amp_core | closed for the core: `kutro::amp_core` taps each pin on metal3 only where the cell leaves metal3 free (no slot within 0.55 um of the cell's own metal3), runs lanes on metal4 only in the channels between lines, and the README lists the layers each primitive leaves free; signoff's drc and lvs pass kc_amp_core. The top cell adds only metal3 columns in the channels beside its cells and metal4 lanes between them, and signoff's drc and lvs pass kc_amp |
| TR5 | the core's layout generator takes the netlist writer's name | distinct names, and `make` from a clean clone | closed: `kutro::amp_core_subckt` lists the core's instances for the netlist writer and `kutro::amp_core` (lib/core.tcl) draws the core; `.ci/run` runs `make` on a clean clone |
| TR6 | the output common mode follows the source potentials of pairs in different cells | vocm_err_mv and vocm_err_mc_mv after extraction with rc parasitics | open: the sources of load and pout share one 3 um metal3 strap to the vdd rail, and nout holds the output bias copy on its own source bus and shares a strap to the vss rail with sink; the strap takes every row's source bus of a two-row group, and load, pout and nout draw their source bus 1.0 um wide. One operating point at tt_27 of kc_amp_core extracted with rc parasitics (through `signoff sim` with a deck and a configuration that are not kept in the project) read the sources of load and pout within 0.081 mV of each other, and those of the output bias copy and nout within 0.090 mV; with one tap a cell and 0.4 um buses the same run had read 0.41 mV and 0.58 mV. With the top cell drawn, vocm_err_mv and vocm_err_mc_mv are held on its extraction with wiring capacitance only (parasitics "c"), which sees no drop; one operating point at tt_27 of kc_amp extracted with rc parasitics (`signoff sim` of the op bench with a copy of signoff/kc_amp.toml, not kept) read vocm_err_mv at -14.0 mV against -2.3 mV with c, within the limit of 100 mV. rc stays out of the sign-off for CI's budget, with the reason in signoff/kc_amp.toml, so the case stays open for vocm_err_mc_mv with rc |

## Fourth review

The fourth review read the extracted amplifier against its schematic and the plan of the second release. FR1, FR2 and FR7 concern the core's layout and are closed here, as is FR4 for today's run; FR3, FR5 and FR6 and the rest of FR4 belong to the second release's blocks, which are not built yet.

| id | finding | closed by | state |
|---|---|---|---|
| FR1 | the two sides of the amplifier couple inside kc_amp_ccomp and along the core, and cost 11 deg of phase margin | each side's Cc and Cbat in an array of its own with a shield between, `make check-coupling` at 20 fF, the margin at every corner | closed: kc_amp_ccompp and kc_amp_ccompn are mirror images 20 um apart with a vss track down the axis between them (metal4 over their line, metal3 through the passives band), and the groups that hold both sides (inpair, load, pout, nout, auxarray) draw a bulk bus between any two signal buses; `make check-coupling` reads at most 14.4 fF (x to xn) in the extracted core and block, against 265.3 fF before. On the netlist of the landed main the same check read the figures of the review (x to xn 265.3 fF, cxp to cxn 138.7 fF, ngp to ngn 121.2 fF), and a Magic extraction of the group cells alone put 67 fF of x to xn in pout, load and inpair, 64 fF of ngp to ngn in nout and 29 fF of zp to zn in auxarray and inpair, which the shields remove. The least phase margin of the sign-off run is 58.1 deg at ff_100, against 47.9 deg before |
| FR2 | the sign-off's extraction has no wire resistance, so it cannot see the layout's DC imbalance | op and offset at tt_27 on an rc extraction in `make figures`, reported beside the c figures | closed: signoff/kc_amp.toml takes its extraction from the [vars] entry extraction, and `make figures` runs op and offset at tt_27 with `-D extraction=rc`; the sizing report gives vocm_err_mv of -13.2 mV on rc against -2.3 mV on c, and a nominal offset of -0.067 mV on rc, and `make check-report` holds both |
| FR4 | CI is already over its 2-core budget, and the second release adds more | CPU time printed by configuration, today's run under 7,200 s, trim rows from bit weights at the 27 C corners, kc_front on the bias-dependent benches only | closed for today's run: `make signoff` prints each configuration's CPU time and the table of each bench's runs and time (tools/runtime.tcl), and CI on a clean clone of commit 9f0b2f2 took 2,318 s of CPU and 513 s of wall time on 8 cores, against 3,596 s and 993 s for the landed main (commit 4a4cccb) on the same machine, with every row value within its tolerance (the report Sign-off time). The trim rows and kc_front are to be priced when they are added |
| FR7 | a tenth of Cc cannot be drawn in each side's own array | Cc of 20 units a side, so its tenth is 2 units, and cc_tenth still fails spec:pm_deg | closed: Cc is 20 units of 0.175 pF a side and Cbat 8, the sizing stops where Cc is no multiple of twenty units (tests/sizing.test), and cc_tenth cuts each side's Cc to 2 units and is caught by spec:pm_deg (8.5 deg to 11.2 deg over the 15 corners) |

## Fifth review

The fifth review read the plan of the warm start, the rejection trim, the margins with the trims and the second release's views. VR1, VR3, VR5 and VR6 concern the warm start and are closed or measured here; VR2 belongs to the rejection trim and VR4 to the margins with the trims, which are not built yet, so both are open.

| id | finding | closed by | state |
|---|---|---|---|
| VR1 | the transient fallback returns a state that is no equilibrium | every bench but kc_bias's start-up bench started warm (tools/warm.tcl), `tclsh tools/warm.tcl check` after each configuration in `make signoff`, the fallback cases of tests/warm.test, and the crossings study's count of fallbacks | closed: the sign-off runs of the working tree after commit 58af513 took the fallback in none of kc_amp's 941 runs, kc_bias's 85 or kc_front's 75, against 19 in the landed main's run, and the check fails on a run that does (tests/warm.test, warm-fallback-check). The op bench reads vocm_err_mv of +17.94 mV at ss_0 and 1.35 V, where the fallback read +310.9 mV and a 20 us supply ramp held for 400 us settles at +17.94 mV |
| VR3 | the warm start alone does not free a third of the budget | `make signoff`'s table before and after, CI's CPU time on a clean clone beside the landed main's in the same run | measured, not closed: with three clean clones sharing the machine, kc_amp's sign-off took 3,817 s and 3,809 s of CPU against 5,794 s for the landed main (commit 58af513), and the whole of .ci/run 6,417 s against 8,587 s, a cut of 25 %; with the trim benches' operating points taken as DC sweeps and kc_front's aux without its transient as well, 4,800 s is not reached (the report Sign-off time) |
| VR5 | the agreement check has no tolerance for the second release's rows | a tolerance with its reason in benches/tolerances.txt for the six trim rows, cmtrim_cmrr_db, kc_bias's seven rows and the primitives' sigma rows, and `tclsh tools/agree.tcl` on every configuration | closed: agree.tcl runs on all four configurations; every value agrees but 21 of kc_amp's 484 and 1 of kc_front's 135, each shown in the report Sign-off time to be the landed main's fallback or imprecise state, or the va bench's tighter reltol |
| VR6 | the nodesets name nets that the simulated netlist does not have | every inner net labelled in kc_amp_core, kc_bias and, under the sign-off's flattened names, in kc_amp and kc_front; `tclsh tools/warm.tcl check` fails on a nodeset that ngspice ignored or refused | closed: no run of the sign-off or of the faults logs a nodeset on a missing net, and each fault is caught by the same row as before (rcm_short_gain, replica_open_cmrr and trim_bit_stuck had stopped on a nodeset syntax error before the labels) |
