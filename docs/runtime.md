# Sign-off time

CI builds every cell, draws the layout pictures and runs `make test`, whose two sign-off runs take most of its CPU time. Its budget is 7,200 s of CPU, an hour on 2 cores, and 30 minutes of wall time on 8 cores, each measured on a clean clone with an empty HOME. The second release adds the bias reference, the amplifier on that reference and the trim rows (fourth review, FR4), so the amplifier's benches were made cheaper first, without dropping a sample, a corner, a row or a fault.

| CI on a clean clone, 8 cores | landed main (4a4cccb) | result (9f0b2f2) |
|---|---|---|
| whole run, as .ci/run prints it | 993 s wall, 3,596 s CPU | 513 s wall, 2,318 s CPU |
| `signoff run signoff/kc_amp.toml` | 388 s wall, 2,696 s CPU | 271 s wall, 1,780 s CPU |
| `signoff run signoff/kc_prims.toml` | 51 s wall, 270 s CPU | 58 s wall, 309 s CPU |
| the rest: make all, make picture, the tests, the own checks and make figures | 630 s CPU | 229 s CPU |

The filing of this repair quoted 7,349 s of CPU for the landed main on another machine, where the same commit took about twice the time it takes here. On that machine the result would take about 4,700 s. kc_prims is unchanged, and its two runs differ by the spread of its faults' builds.

## Where the time goes

`make signoff` prints, after each configuration's verdict, the table of tools/runtime.tcl. A bench's row gives its runs, their summed time and the time of one run. A run's time is the wall time from the writing of its deck to the last line of its log, read from the files that signoff leaves in build/signoff/NAME. ngspice runs one thread and signoff starts no more runs than there are cores, so this is the run's CPU time plus any wait for a core. The checks give the wall time that signoff reports for them, and each fault its patch, build and sign-off run or command. The table's sum stands beside GNU time's CPU for the whole run. For kc_amp they agree within 1 %. For kc_prims GNU time reads 15 % to 16 % more, because signoff's LVS and DRC checks run their cells in parallel and are listed by wall time. tests/runtime.test times one ngspice run both ways and holds the table's figure within 30 % of GNU time's CPU.

A run on the extracted kc_amp costs about 0.7 s before any analysis: the offset deck of one sample at tt_27 took 1.0 s, of which ngspice counted 0.28 s of analysis and 0.50 s of subcircuit and parameter expansion. The kit's sg13_hv_nmos and sg13_hv_pmos subcircuits include its parameter library, and it is expanded for each of the 729 extracted devices. The count of runs, 881 for kc_amp, follows from the rows, corners and samples, so this part was left as it is.

### Landed main, commit 4a4cccb

| kc_amp | runs | seconds | seconds a run |
|---|---|---|---|
| bench offset | 600 | 1079.1 | 1.80 |
| bench threein | 15 | 297.4 | 19.82 |
| bench thd | 18 | 295.9 | 16.44 |
| bench slew | 15 | 173.2 | 11.54 |
| bench aux | 15 | 142.4 | 9.49 |
| bench cmrr | 55 | 123.9 | 2.25 |
| bench op | 85 | 102.1 | 1.20 |
| bench stb | 18 | 80.1 | 4.45 |
| bench va | 15 | 57.8 | 3.85 |
| bench psrr | 15 | 45.0 | 3.00 |
| bench noise | 15 | 17.8 | 1.18 |
| bench rnet | 15 | 11.5 | 0.77 |
| all benches | 881 | 2426.1 | |
| check pex (wall) | | 3.2 | |
| check lvs (wall) | | 3.2 | |
| check drc (wall) | | 10.6 | |
| fault cc_tenth: build |  | 8.2 | |
| fault cc_tenth: run | 15 | 60.4 | |
| fault rcm_short_gain: patch |  | 0.0 | |
| fault rcm_short_gain: build |  | 15.5 | |
| fault rcm_short_gain: run | 15 | 56.1 | |
| fault rcm_short_lvs: patch |  | 0.0 | |
| fault rcm_short_lvs: build |  | 15.5 | |
| fault rcm_short_lvs: run | 0 | 6.1 | |
| fault replica_open_cmrr: patch |  | 0.0 | |
| fault replica_open_cmrr: build |  | 15.3 | |
| fault replica_open_cmrr: run | 15 | 38.6 | |
| fault replica_open_lvs: patch |  | 0.0 | |
| fault replica_open_lvs: build |  | 15.6 | |
| fault replica_open_lvs: run | 0 | 6.0 | |
| fault va_gain_double: patch |  | 0.0 | |
| fault va_gain_double: build |  | 0.2 | |
| fault va_gain_double: run | 1 | 6.5 | |
| sum | | 2687.0 | |
| CPU of the whole run (GNU time) | | 2696.0 | |

| kc_prims | runs | seconds | seconds a run |
|---|---|---|---|
| bench pair | 15 | 13.1 | 0.87 |
| bench mirror | 15 | 9.4 | 0.63 |
| bench rarray | 15 | 6.2 | 0.42 |
| bench carray | 15 | 4.2 | 0.28 |
| all benches | 60 | 32.9 | |
| check pex (wall) | | 3.6 | |
| check lvs (wall) | | 2.3 | |
| check drc (wall) | | 6.1 | |
| fault alternate_direction: patch |  | 0.0 | |
| fault alternate_direction: build |  | 15.3 | |
| fault alternate_direction: command |  | 10.8 | |
| fault carray_rows_shifted: patch |  | 0.0 | |
| fault carray_rows_shifted: build |  | 14.9 | |
| fault carray_rows_shifted: command |  | 10.9 | |
| fault carray_sorted: patch |  | 0.0 | |
| fault carray_sorted: build |  | 15.2 | |
| fault carray_sorted: command |  | 11.0 | |
| fault drop_ring_cuts: build |  | 0.0 | |
| fault drop_ring_cuts: command |  | 2.9 | |
| fault mirror_singles_end: patch |  | 0.0 | |
| fault mirror_singles_end: build |  | 15.0 | |
| fault mirror_singles_end: command |  | 11.1 | |
| fault pair_aabb: patch |  | 0.0 | |
| fault pair_aabb: build |  | 15.2 | |
| fault pair_aabb: command |  | 11.0 | |
| fault rarray_shifted: patch |  | 0.0 | |
| fault rarray_shifted: build |  | 15.2 | |
| fault rarray_shifted: command |  | 10.8 | |
| fault ring_removed: patch |  | 0.0 | |
| fault ring_removed: build |  | 14.9 | |
| fault ring_removed: command |  | 7.8 | |
| fault via_edge_snap: patch |  | 0.0 | |
| fault via_edge_snap: command |  | 6.3 | |
| sum | | 233.3 | |
| CPU of the whole run (GNU time) | | 270.0 | |

### Result, commit 9f0b2f2

| kc_amp | runs | seconds | seconds a run |
|---|---|---|---|
| bench offset | 600 | 714.4 | 1.19 |
| bench thd | 18 | 191.6 | 10.65 |
| bench aux | 15 | 104.3 | 6.95 |
| bench threein | 15 | 91.1 | 6.08 |
| bench op | 85 | 88.8 | 1.05 |
| bench stb | 18 | 81.8 | 4.54 |
| bench cmrr | 55 | 78.5 | 1.43 |
| bench va | 15 | 59.9 | 4.00 |
| bench slew | 15 | 49.9 | 3.33 |
| bench psrr | 15 | 28.7 | 1.92 |
| bench noise | 15 | 18.5 | 1.23 |
| bench rnet | 15 | 12.0 | 0.80 |
| all benches | 881 | 1519.6 | |
| check pex (wall) | | 3.8 | |
| check lvs (wall) | | 3.6 | |
| check drc (wall) | | 12.5 | |
| fault cc_tenth: build |  | 8.9 | |
| fault cc_tenth: run | 15 | 53.7 | |
| fault rcm_short_gain: patch |  | 0.0 | |
| fault rcm_short_gain: build |  | 16.7 | |
| fault rcm_short_gain: run | 15 | 50.0 | |
| fault rcm_short_lvs: patch |  | 0.0 | |
| fault rcm_short_lvs: build |  | 16.5 | |
| fault rcm_short_lvs: run | 0 | 6.7 | |
| fault replica_open_cmrr: patch |  | 0.0 | |
| fault replica_open_cmrr: build |  | 16.8 | |
| fault replica_open_cmrr: run | 15 | 26.1 | |
| fault replica_open_lvs: patch |  | 0.0 | |
| fault replica_open_lvs: build |  | 16.4 | |
| fault replica_open_lvs: run | 0 | 6.8 | |
| fault va_gain_double: patch |  | 0.0 | |
| fault va_gain_double: build |  | 0.3 | |
| fault va_gain_double: run | 1 | 6.9 | |
| sum | | 1765.3 | |
| CPU of the whole run (GNU time) | | 1780.0 | |

| kc_prims | runs | seconds | seconds a run |
|---|---|---|---|
| bench pair | 15 | 12.7 | 0.85 |
| bench mirror | 15 | 11.0 | 0.73 |
| bench rarray | 15 | 5.7 | 0.38 |
| bench carray | 15 | 4.6 | 0.31 |
| all benches | 60 | 34.0 | |
| check pex (wall) | | 3.7 | |
| check lvs (wall) | | 3.5 | |
| check drc (wall) | | 6.5 | |
| fault alternate_direction: patch |  | 0.0 | |
| fault alternate_direction: build |  | 16.7 | |
| fault alternate_direction: command |  | 13.9 | |
| fault carray_rows_shifted: patch |  | 0.0 | |
| fault carray_rows_shifted: build |  | 17.3 | |
| fault carray_rows_shifted: command |  | 13.0 | |
| fault carray_sorted: patch |  | 0.0 | |
| fault carray_sorted: build |  | 17.0 | |
| fault carray_sorted: command |  | 13.8 | |
| fault drop_ring_cuts: build |  | 0.0 | |
| fault drop_ring_cuts: command |  | 3.2 | |
| fault mirror_singles_end: patch |  | 0.0 | |
| fault mirror_singles_end: build |  | 17.7 | |
| fault mirror_singles_end: command |  | 13.6 | |
| fault pair_aabb: patch |  | 0.0 | |
| fault pair_aabb: build |  | 17.0 | |
| fault pair_aabb: command |  | 13.9 | |
| fault rarray_shifted: patch |  | 0.0 | |
| fault rarray_shifted: build |  | 17.4 | |
| fault rarray_shifted: command |  | 14.3 | |
| fault ring_removed: patch |  | 0.0 | |
| fault ring_removed: build |  | 16.6 | |
| fault ring_removed: command |  | 9.6 | |
| fault via_edge_snap: patch |  | 0.0 | |
| fault via_edge_snap: command |  | 6.9 | |
| sum | | 269.6 | |
| CPU of the whole run (GNU time) | | 309.0 | |

## Cheaper runs

| bench | change | one run before | one run after |
|---|---|---|---|
| offset | KLU, and the zero input and the 1 mV step taken as the two points of one DC sweep of a differential source, so the second starts from the first's solution | 1.80 s | 1.19 s |
| thd | the transient step held to 100 ns at most, not 50 ns | 16.44 s | 10.65 s |
| threein | the three transients' step held to 100 ns at most, not 20 ns | 19.82 s | 6.08 s |
| slew | the transient step held to 20 ns at most, not 2 ns; the pulse's edges set breakpoints and the step control refines the slewing edges | 11.54 s | 3.33 s |
| aux | no op before the ac analyses, which compute their own, and the transient step held to 50 ns, not 20 ns | 9.49 s | 6.95 s |
| cmrr | KLU, and no op before the ac analyses | 2.25 s | 1.43 s |
| psrr | KLU, and no op before the ac analyses | 3.00 s | 1.92 s |
| op | KLU | 1.20 s | 1.05 s |
| stb | no op before the ac analyses | 4.45 s | 4.54 s |

The per-run figures are from the two CI runs above, where eight runs share the machine, and a bench's time can move by 20 % from one run to the next without any change. stb's explicit op was one of its four operating points, and the change is within that spread.

`make picture` plots the layout with Magic's PNM sampling at every eighth internal unit (`plot parameter pnmdownsample 3`), still several samples a pixel at 1400 pixels wide. At every unit it took 320 s of one core; now it takes 6 s (GNU time, each once on the same build). make figures' operating point and offset on the rc extraction took KLU too at first, until the operating point of one rc extraction failed under it in gmin and source stepping (CI of commit 1d2327c), where the sparse solver found it in 144 s. Those two runs are on the sparse solver again, through copies of the benches with klu taken out (build/decks), and run side by side.

Tried and not kept, on the tt_27 or fs_100 run deck of the landed main's sign-off run:
- Source stepping in place of gmin stepping for a Monte Carlo sample's operating point took 1,414 iterations against 153, and found an operating point whose offset was 0.028 mV away (0.792 mV against 0.764 mV), more than the offset bench's tolerance. The iteration stops within reltol of each node voltage, about 0.75 mV at the outputs, so the path to the solution moves the offset by that much. Every sample keeps gmin stepping from 0 V.
- thd with steps of up to 200 ns moved thd_db by 0.40 dB at tt_27, more than its tolerance of 0.1 dB.
- aux with steps of up to 100 ns took longer than with 20 ns, 26 s at fs_100: Newton needed 13 iterations a step against 2 (at tt_27).
- stb under KLU was not tried, because KLU loses the small probe currents of the ideal stand-ins of tests/bench_stb.test, and the noise bench cannot run under KLU.

## Same figures

benches/tolerances.txt gives how far each row may move under such a change, in the row's unit, set from each figure's resolution and its distance from its limit after the one-off runs of single decks above and before any whole comparison. `tclsh tools/agree.tcl` sets the values.csv of the two CI runs' sign-off runs side by side, every row at every corner and every Monte Carlo statistic, and fails where one moved by more or stands in one run only. All 374 values of kc_amp and all 225 of kc_prims agree; the whole side-by-side table is the report Row values before and after the repair of the CI's time. The largest moves:

| row | values | tolerance | largest move | where |
|---|---|---|---|---|
| thd_db | 15 | 0.1 dB | 0.047 dB | ss_0 |
| thd_db_1v2 | 3 | 0.1 dB | 0.0038 dB | tt_27 at 1.2 V |
| threein_cm_db | 15 | 0.1 dB | 0.017 dB | fs_0 |
| threein_agree_pct | 15 | 0.001 % | 0.000044 % | ss_27 |
| slew_v_us | 15 | 0.005 V/us | 0.0015 V/us | ff_100 |
| vocm_err_vcm_mv | 30 | 0.01 mV | 0.0045 mV | ss_0, vcm 0.85 V |
| vocm_err_mv | 15 | 0.01 mV | 0.0043 mV | ss_0 |
| psrr_vss_db | 15 | 0.1 dB | 0.0029 dB | ss_0 |
| psrr_vdd_db | 15 | 0.1 dB | 0.00061 dB | ff_0 |
| vocm_err_mc_mv | 2 | 0.01 mV | 0.00026 mV | tt_27, mean plus 3 sigma |
| va_swing_err_pct and its corners | 16 | 0.05 % | 0.0001 % | fs_100 |
| va_gain_err_pct and its corners | 16 | 0.01 % | 0.00007 % | fs_100 |
| cmrr_db | 15 | 0.1 dB | 0.00003 dB | fs_100 |
| offset_mv | 30 | 0.01 mV | 0.0000065 mV | ss_100, mean plus 3 sigma |

gain_db, gain_db_1v2, pm_deg, gbw_mhz, aux_pm_deg, noise_nv and rnet_err_pct did not move, nor did any row of kc_prims. iq_ua, cmrr_mc_db and the rest of the va rows moved by less than a thousandth of their tolerance.

The calibration tests passed as before (534 tests on the landed main, 561 with the 27 new tests of tools/runtime.tcl and tools/agree.tcl, and the same two listed misses). Every fault was caught as before, with the same figures but one: replica_open_cmrr read cmrr_db at -18.55451 dB at ff_100 against -18.55449 dB. Without mismatch the schematic's rejection figures read a numerical floor, which moved with the solver (CMRR 219 dB to 303 dB, PSRR from vdd 192 dB to 305 dB, the three-input common-mode rejection 155 dB to 143 dB); the sizing report and the datasheet were made again from runs of the result.

## Room for the second release

The fourth review (FR4) prices the trim rows from bit weights at 13 operating points a corner at the five 27 C corners, the trim procedure on 40 samples at about 1,000 s on the reviewing machine, and kc_front on the stb, aux, op, thd and slew benches. On this machine those benches now take about 520 s of a kc_amp run, so kc_front on them would bring CI to about 2,850 s of CPU here, and each new block states its own time when it is added.

The offset bench later went back from the DC sweep to two operating points under KLU, the 1 mV step applied by altering the differential source. The sparse copy that make figures runs on the rc extraction ran a sweep of one rc extraction for over 20 minutes of CPU without ending, where two operating points took seconds. At tt_27 two KLU operating points took 1.17 s against the sweep's 1.00 s (one-off runs of the deck), about 100 s more for the 600 runs of a sign-off, and moved vos_mv by 0.000001 mV.

## Added since

| addition | runs | CPU | run that measured it |
|---|---|---|---|
| the 26 sigma rows of the mismatch datasheet of the primitives: 40 samples at tt_27 of the pair, mirror, rppd array and cap_cmim array benches, the pair bench with a DC sweep of its gates | 160 | kc_prims's benches from 33 s to 103 s, the whole kc_prims run from 265 s to 349 s | `make signoff` on the working tree before the commit that adds the rows, against the same before it |
| kc_bias: its sign-off, iout, gm and startup at 15 corners and 40 match samples, with its four faults | its table in `make signoff` | 174 s for the whole kc_bias run | `make signoff` on the working tree after commit 022951a |
| kc_front: its sign-off, op, thd, stb, aux and slew at 15 corners (75 runs, 513 s), with its three faults | 105 | 689 s for the whole kc_front run, against about 2,000 s that the fourth review allows it | `make signoff` on the working tree after commit 022951a |
| the offset trim in kc_amp: the trimdac (5 runs, 82 s), trimcm (15 runs, 35 s) and trim (40 runs, 543 s) benches and the fault trim_bit_stuck (72 s), and every other bench on a block of 489 transistors in place of 293 | 75 more | kc_amp from 2,010 s (CI of commit 8cc56e9) to 4,345 s, kc_front from 707 s to 1,028 s; in CI of commit a1fa8b4 kc_amp took 4,519 s, kc_front 1,127 s and the whole run 6,541 s | `make signoff` on the working tree after commit 8cc56e9, with the DAC as drawn |

The offset trim's first design, a DAC for each side, took the block to 617 transistors and kc_amp's sign-off to 5,807 s of CPU (`signoff run signoff/kc_amp.toml` on the working tree after commit 8cc56e9), which with kc_front would have taken CI past its 7,200 s. The DAC as drawn shares one mirror between the sides, and the offset bench and the trim benches now take the middle code's two points from one DC sweep, whose second point starts from the first: on one offset run at tt_27 the sweep took 533 Newton iterations against 860 for two operating points, and moved vos_mv by 0.000013 mV. The rc runs of make figures keep two operating points (the sparse copy sets sweep=0). Per run, the offset bench went from 1.80 s (first release) to 4.13 s (first design) and 2.48 s (as drawn).

## Warm start

Every bench but kc_bias's start-up bench now starts its operating point near the block's own state (README, Checks and benches): nodesets from a table fitted at the run's supply and process skew, Newton from them under KLU, and `make signoff` failing where a sign-off run takes ngspice's transient fallback. Beside it, the analyses that repeated work were cut:

| bench | change | iterations or time, one run before and after |
|---|---|---|
| offset, op, cmrr, psrr, trimcm | Newton from the nodesets at reltol 1e-5, in place of gmin stepping from 0 V | op at the 27 points of nine corners and three supplies: 222 to 671 Newton iterations before, 23 to 76 after (one-off runs of the op bench with a fit of the same form) |
| trim | each bit's weight as the second point of a DC sweep of its selector from off to on, and the sample at 0 C and 100 C as the second point of a temperature sweep from 27 C, in place of an op each | sample 2 at tt_27: 1,943 iterations and 10.0 s with an op each, 543 and 6.1 s (one-off runs of the warm deck) |
| trimdac | each bit's weight, of both signs, as the second point of a DC sweep of its selector | 13.7 s a run before, 7.0 s after (the tables below); with an op each and the nodesets, one op at ss_27 still fell back |
| aux (kc_amp) | gmin stepping from the nodesets, in place of from 0 V | 24.4 s a run before, 13.8 s after (the tables below); by Newton the four ac analyses took 2.3 s of a 7.4 s run at tt_27, but read the balance loop's margin up to 0.6 deg off |
| aux (kc_front) | Newton at reltol 1e-5, and the common-mode step taken out, since kc_amp's aux reads it for the same core and network | 12.4 s to 26.7 s a run before, 3.5 s to 6.5 s after (one-off runs at ff_0, tt_27 and sf_100) |
| stb, noise | nodesets, with gmin stepping on the sparse solver as before | Newton on the sparse solver took 30 s of CPU for one stb run at tt_27, against 7.9 s with gmin stepping |
| va | reltol 1e-4 for a steadier swing | 5.3 s to 5.9 s a run (one-off runs at tt_27) |

### Side by side

Three clean clones ran `.ci/run` at once on this machine's 8 cores with an empty HOME: the landed main (commit 58af513) and two of the warm start (commit 4aebe19). Each shared the cores with the other two, so each run's wall time is about three times its own and its CPU time reads high; the three are compared with each other only. The two clones of commit 4aebe19 stopped at `make check-report`, since the committed copy of the simulated figures (sizing/kc_amp-simulated.txt) still held the landed main's, which the next commit mends; every sign-off run had ended before it.

| CPU (GNU time) | landed main, 58af513 | warm start, 4aebe19, first | second |
|---|---|---|---|
| `signoff run signoff/kc_amp.toml` | 5,794 s | 3,817 s | 3,809 s |
| `signoff run signoff/kc_front.toml` | 1,457 s | 1,312 s | 1,315 s |
| `signoff run signoff/kc_bias.toml` | 218 s | 231 s | 233 s |
| `signoff run signoff/kc_prims.toml` | 510 s | 509 s | 520 s |
| the four sign-off runs | 7,979 s | 5,869 s | 5,877 s |
| the whole of .ci/run | 8,587 s | 6,417 s, to check-report | 6,429 s, to check-report |

kc_amp's sign-off fell by 34 %, kc_front's by 10 %, and kc_bias and kc_prims stayed within their spread, which the two runs of the same commit put at 8 s for kc_amp, 3 s for kc_front and 11 s for kc_prims. In the same round the landed main's sign-off runs took the fallback 19 times (16 in kc_amp, 3 in kc_front) and the warm start's none.

### Alone

CI on a clean clone of commit d549029, alone on this machine with an empty HOME, ended green in 1,290 s of wall time and 5,567 s of CPU: kc_amp's sign-off 3,122 s, kc_front's 1,113 s, kc_bias's 209 s, kc_prims's 559 s, and make, the picture, the tests, the own checks and `make figures` 564 s. That is under the 7,200 s of the budget and 767 s over the aim of 4,800 s. CI on a clean clone of commit 4e45cdf, the same design with two more test cases, alone likewise, ended green in 1,239 s of wall time and 5,456 s of CPU (kc_amp 3,147 s, kc_front 1,141 s, kc_bias 234 s, kc_prims 474 s), so two runs of the design lie 111 s apart. The landed main's CI on a clean clone took 6,681 s (the filing of this repair).

`make signoff` of the landed main, alone on the same machine right after (the clean clone of commit 58af513 of the round above, built), against the sign-off runs of that CI. A run's time is its wall time on a core of its own, as tools/runtime.tcl takes it:

| kc_amp | runs | landed main (s) | warm start (s) | a run before (s) | a run after (s) |
|---|---|---|---|---|---|
| offset | 600 | 1,640 | 919 | 2.73 | 1.53 |
| trim | 40 | 578 | 273 | 14.44 | 6.82 |
| aux | 15 | 366 | 207 | 24.41 | 13.81 |
| thd | 18 | 321 | 290 | 17.81 | 16.11 |
| op | 85 | 192 | 119 | 2.26 | 1.40 |
| cmrr | 55 | 187 | 97 | 3.40 | 1.77 |
| threein | 15 | 183 | 134 | 12.21 | 8.90 |
| stb | 18 | 148 | 174 | 8.25 | 9.65 |
| va | 15 | 121 | 108 | 8.06 | 7.18 |
| slew | 15 | 98 | 76 | 6.53 | 5.03 |
| psrr | 15 | 74 | 33 | 4.95 | 2.20 |
| trimdac | 5 | 68 | 35 | 13.67 | 6.95 |
| noise | 15 | 52 | 51 | 3.45 | 3.40 |
| trimcm | 15 | 33 | 40 | 2.21 | 2.66 |
| rnet | 15 | 12 | 12 | 0.77 | 0.78 |
| the checks (wall) | | 23 | 26 | | |
| the faults | | 541 | 503 | | |
| CPU of the whole run (GNU time) | | 4,663 | 3,122 | | |

| kc_front | runs | landed main (s) | warm start (s) | a run before (s) | a run after (s) |
|---|---|---|---|---|---|
| thd | 15 | 350 | 296 | 23.31 | 19.76 |
| aux | 15 | 274 | 106 | 18.25 | 7.09 |
| stb | 15 | 168 | 198 | 11.20 | 13.22 |
| slew | 15 | 126 | 86 | 8.42 | 5.74 |
| op | 15 | 41 | 22 | 2.76 | 1.50 |
| the checks (wall) | | 28 | 29 | | |
| the faults | | 158 | 232 | | |
| CPU of the whole run (GNU time) | | 1,218 | 1,113 | | |

| kc_bias | runs | landed main (s) | warm start (s) | a run before (s) | a run after (s) |
|---|---|---|---|---|---|
| iout | 55 | 30 | 29 | 0.54 | 0.54 |
| startup | 15 | 11 | 12 | 0.73 | 0.82 |
| gm | 15 | 7 | 9 | 0.46 | 0.59 |
| the checks (wall) | | 8 | 9 | | |
| the faults | | 106 | 124 | | |
| CPU of the whole run (GNU time) | | 184 | 209 | | |

| kc_prims | runs | landed main (s) | warm start (s) | a run before (s) | a run after (s) |
|---|---|---|---|---|---|
| pair | 55 | 43 | 45 | 0.79 | 0.81 |
| mirror | 55 | 29 | 28 | 0.53 | 0.51 |
| rarray | 55 | 20 | 20 | 0.36 | 0.36 |
| carray | 55 | 13 | 15 | 0.24 | 0.26 |
| the checks (wall) | | 14 | 17 | | |
| the faults | | 270 | 372 | | |
| CPU of the whole run (GNU time) | | 445 | 559 | | |

kc_prims, whose decks did not change, took 114 s more, 102 s of it in its faults' builds and commands, which gives the spread of two runs on this machine. kc_front's faults took 74 s more, since 13 runs of front_unjoined_vocm and 3 of rs_short_iq reach their operating point through ngspice's transient fallback. stb and noise keep gmin stepping, and the nodesets made stb's runs about 17 % longer, which is kept for the crossings, where the landed main's stb lost its operating point at ss_0 and 1.35 V.

The 4,800 s are not reached. What remains is mostly outside the operating point: the offset bench's 600 runs take about 1 s each before any analysis (reading and expanding the netlist of 925 extracted devices), the benches with transients (thd of both blocks, threein, slew of both and kc_amp's aux) took about 1,090 s between them, and the faults' builds and runs about 1,230 s over the four configurations. Not tried: kc_front's thd, which runs kc_amp's bench again on the reference's current, and stb on KLU, whose stand-ins lose their probe currents under it.

### Same figures

`tclsh tools/agree.tcl` set the values.csv of the landed main's sign-off runs beside those of the first clone of commit 4aebe19, from the round above. Every value of kc_bias (137) and kc_prims (251) agrees. Of kc_front's 135, one moved: aux_pm_deg's second loop at ff_0, 78.86 deg to 78.71 deg, where the landed main took the fallback; both decks read 78.711 deg at a reltol of 1e-6. Of kc_amp's 484, 21 moved:

| values | before | after | why |
|---|---|---|---|
| aux_pm_deg at ss_100, both loops | 91.62 and 95.94 deg | 92.82 and 65.21 deg | the landed main's fallback; both decks read 92.817 and 65.210 deg at a reltol of 1e-6 |
| cmrr_db at ss_0 | 133.76 dB | 133.92 dB | a numerical floor without mismatch; both decks read 133.916 dB at a reltol of 1e-6 |
| offset_mv at ss_0, mean plus 3 sigma | 3.680 mV | 3.666 mV | samples 4, 32 and 38 took the fallback in the landed main (2.260 mV to 2.132 mV for sample 4); no sample that converged there moved by more than 0.0004 mV |
| trim_offset_mv and trim_drift_mv of sample 5 | +0.163 and +0.355 mV | -0.142 and -0.199 mV | the landed main's fallback, which gave the sample another code |
| va_gain_err_pct_corners at fs_0, va_cl_gain_err_pct_corners at fs_27 | 11.473 and 0.229 % | 11.456 and 0.240 % | the landed main's fallback at both |
| va_offset_err_mv_corners at ss_0, ss_27 and tt_0 | 0.0014 mV to 0.0061 mV | under 0.00001 mV | the landed main's gmin stepping stopped within its reltol with the block's offset that far from the model's; from the nodesets the two agree to 1e-5 mV at every corner, at the default reltol as at 1e-4 (the working tree's runs before and after the va bench's reltol) |
| va_swing_err_pct and its corners at 9 corners | 1.18 % to 6.46 % | 0.62 % to 7.64 % | the swing is read from the derivative of a sweep in 0.25 mV steps, which at the default reltol moved with the solver's path; at 1e-4 and at 1e-5 it reads the same swing (one-off runs at tt_27 and ss_0), and the landed main's figure at ss_0, 3.96 %, stood 3 % from the 7.01 % of both decks at 1e-6 |

Every fault was caught by the same row as before: cc_tenth by pm_deg (7.86 deg at sf_0), rcm_short_gain by gain_db (-1.29 dB), replica_open_cmrr by cmrr_db (-16.26 dB), trim_bit_stuck by trim_monotonic_mv (-16.31 mV), va_gain_double by va_gain_err_pct (99.9 %), rs_short_iout by iout_ua (89.3 uA), startup_removed by startup_us (found nothing), front_unjoined_vocm by vocm_err_mv (-589.8 mV) and rs_short_iq by iq_ua (384.4 uA), and the six lvs faults by lvs. The faults' own runs converged by Newton or gmin stepping, but for 13 of front_unjoined_vocm's 15 op runs, whose amplifier has a floating bias net, and 3 of rs_short_iq's, which reached their figures through the transient fallback, as the landed main's did for 10 of front_unjoined_vocm's. With the fallback switched off in the decks, those runs had ended in an error and neither fault was caught.
