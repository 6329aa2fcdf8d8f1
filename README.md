# kutro-cells

kutro-cells is a Magic Tcl library of matched layout primitives for the thick-oxide devices of the IHP SG13G2 open PDK (sg13_hv_nmos, sg13_hv_pmos, rppd and cap_cmim), and of the blocks built from them. Each primitive is one Tcl procedure. A call draws the layout in Magic and writes the SPICE subcircuit of the same structure from the same parameters, so LVS compares the drawing with an independent netlist. The first block, a fully differential class-AB amplifier with current-mode level shifting for a 1.5 V supply, follows the level-shifting paper (Section 2).

## Set-up and use

On a machine with the tools below, two commands do all the work from a fresh clone:

    make          # sizing dictionary, every layout, GDS and schematic into build/
    make test     # own tests and checks, then signoff run of every configuration

`make test` ends with the sign-off verdict of each configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners, faults and the locked limits |
| Magic 8.3 | layout generators, GDS output and the own layout checks |
| ngspice | benches and their calibration tests |
| tclsh 8.6 with tcltest | generators' parameter checks, own checks and tests |
| IHP SG13G2 PDK under `$PDK_ROOT` | device generators, models and rules |
| xschem | the symbol and the testbench in xschem/, netlisted in batch by `make` (Debian's xschem, which `.ci/run` installs where it is missing) |
| gnuplot | the datasheet's plots, drawn by ngspice's gnuplot command (Debian's gnuplot-nox) |
| OpenVAF (`openvaf`) | compiles the behavioural model va/kc_amp.va; no registry here packages it, so `.ci/run` stops with one line where it is missing |

`.ci/run` installs what a fresh machine lacks, builds and runs `make test` with an empty HOME, prints `signoff/pending` and the time of each sign-off run. It takes the kit from `$PDK_ROOT`, which must be set. `make` stops with one line naming PDK_ROOT, before any cell, when `$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc` is missing; only `make clean`, `make sizing` and `make check-report` run without the kit.

## Primitives

| procedure | cells | structure |
|---|---|---|
| `kutro::pair NAME ?options?` | kc_pair_s, kc_pair_m, kc_pair_l (hv NMOS), kc_ppair_m (hv PMOS) | devices A and B in ABBA rows, or two cross-coupled rows, one dummy at each row end tied to bulk, guard ring of the device's type |
| `kutro::mirror NAME ?options?` | kc_mirror_s (hv NMOS), kc_mirror_m, kc_mirror_l (hv PMOS) | devices of integer unit ratios (1:1:10:10 by default) on one gate line and a common source, interleaved about a common centroid in one row or two, dummies and guard ring as for the pair |
| `kutro::rarray NAME ?options?` | kc_rarray_s, kc_rarray_m, kc_rarray_l | rppd units of one size in one row, joined in series and parallel into named resistors, each centred on the row's middle, a dummy unit at each end tied to bulk, p+ ring around |
| `kutro::carray NAME ?options?` | kc_carray_s, kc_carray_m, kc_carray_l, kc_carray_r2 (two rows), kc_carray_r4 (four rows) | cap_cmim units of one size in one row or more, joined in parallel into named capacitors about a common centroid, inside a ring of dummy units whose plates are tied to port b |
| `kutro::ring NAME ?options?` | kc_ring_p_s, kc_ring_p_m, kc_ring_p_l, kc_ring_n_s, kc_ring_n_m, kc_ring_n_l | p+ ring in the substrate, or n+ ring in an n-well, around an empty box |

Options of `kutro::pair`:

| option | default | range |
|---|---|---|
| -device | sg13_hv_nmos | sg13_hv_nmos, sg13_hv_pmos |
| -w | 1.0 | 0.30 to 50 um per finger, in steps of 0.01 um |
| -l | 0.45 | 0.45 um (NMOS) or 0.40 um (PMOS) to 20 um, in steps of 0.01 um |
| -fingers | 2 | even, 2 to 32 per device |
| -rows | 1 | 1 (ABBA) or 2 (cross-coupled) |
| -ring | 0.40 | 0.40 to 5.0 um guard-ring width, in steps of 0.005 um |
| -source_bus | 0.40 | 0.40 to 5.0 um width of the Metal2 source bus of each row, in steps of 0.005 um; the other buses are 0.40 um |
| -shield | 0 | 0 or 1; with 1 a bus of the bulk net runs between any two signal buses of a row (between the two gate buses and between the two drain buses of a pair), so that the nets of the two sides of a differential pair do not run side by side |
| -kit | ihp-sg13g2 | ihp-sg13g2 |
| -out | build | output folder |

Options of `kutro::mirror` are those of the pair, except that -fingers (1 to 8) counts the fingers of one ratio unit, and -ratios lists the devices' unit counts (2 to 8 positive whole numbers, at most 128 fingers in all). One row is mirrored about its middle, and two rows are each the other turned by 180 degrees. Single units go to the middle in symmetric pairs. With -gates own (the default is common) each device has a gate of its own, g1 to gn, as the amplifier's NMOS outputs and the bias devices that copy their current have. With -sources own each device has a source of its own, s1 to sn, as the bias reference's M1 and M2 have; every finger still has its source on the left.

Every finger of a pair or mirror has its source on the left and its drain on the right, so all matched devices carry current in the same direction. The kit's generators centre each device, so w and l of every device keep to a 0.01 um grid. Guard rings and the ring cell's box are drawn on the 0.005 um grid, and each via is placed from its centre at its full size, so that Magic writes its cut at any ring width.

The mirror, rppd and cap_cmim arrays hold their units about a common centroid, and refuse a set of unit counts that has none:
- a set of single units alone, with no device of two or more units to centre them on;
- in one row, more than one odd count, unless both are single units;
- in two rows or more (mirror and cap_cmim array), an odd count above one, or an odd number of single units.

In two rows or more each cap_cmim unit has a partner of the same capacitor turned by 180 degrees about the array's centre, so every capacitor's centroid is the centre in both directions. The array takes as many columns as the units need, and one more where their count of places would be odd; spare places are dummies next to the ring, in pairs about the centre.

Options of `kutro::rarray` are -w (0.50 to 20 um) and -l (0.50 to 100 um) of the unit, each in steps of 0.01 um, -resistors as a list of name, series count and parallel count for 2 to 8 resistors (at most 256 units), -device (rppd), -ring, -kit and -out. The primitive cells hold the amplifier's set: R1 of two parallel units, R2 of two strings of ten, 20 R1 of ten and 10 R2 of fifty units in series. A resistor of two units keeps them beside the middle of the row, so that its port wiring stays short. Each unit is drawn by the kit's rppd generator with bar 0, and the build adds an EXTBlock (111/0) box over every rppd body to the GDS, which Magic leaves out and the kit's LVS needs.

Options of `kutro::carray` are -w (2.30 to 30 um) and -l of the unit, each in steps of 0.01 um, -capacitors as a list of name and unit count for 2 to 4 capacitors (at most 64 units), -rows (1 to 8), -mirror (0 or 1; 1 draws the mirror image about the cell's vertical middle, with the TopMetal1 bars on the right and the Metal3 bars on the left), -device (cap_cmim), -kit and -out. Top plates are joined by TopMetal2 tracks of 2 um at a 4 um pitch across each active row, so l must be at least 4 um per capacitor less 1.6 um. Bottom plates are joined by Metal4 tracks under each row. In two rows or more the rows' tracks of one capacitor run out of the ring, the top plates' to a TopMetal1 bar on the left and the bottom plates' to a Metal3 bar on the right, where NAMEp and NAMEn are labelled. kc_carray_s holds a capacitor of ten units and one of a single unit, a tenth of it. The units are drawn by the kit's cap_cmim generator, without the guard setting that would make them cap_rfcmim, and the top plate comes first in each device.

Options of `kutro::ring` are -type (p or n), -width and -height of the inner box (1 to 500 um), -ring, -kit and -out. A parameter that is not a number, out of range or off its grid stops the generator with a message that names it and the allowed range, and nothing is written. A build also stops, and leaves no GDS, when Magic reports any problem while writing the GDS, such as a via with no room for its cut.

The pair's ports are da, db, ga, gb, s and b (the ring and bulk). The mirror's are d1 to dn, g (or g1 to gn), s and b. The rppd array's are NAMEp and NAMEn for each resistor, and b. The cap_cmim array's are NAMEp (top plate) and NAMEn (bottom plate) for each capacitor, and b. The ring cell's only port is b. Each cell is written as build/mag/NAME.mag, build/gds/NAME.gds and build/spice/NAME.spice. The cells and their parameters are listed in `cells/prims.tcl`. Besides the three sizes of each primitive, the grid cells kc_pair_grid, kc_mirror_grid, kc_rarray_grid, kc_carray_grid and kc_carray_grid_r3 (three rows, with its bars) hold guard rings of 0.415 um and device sizes with an odd last 0.01 um digit, so that signoff's DRC and LVS see every via cut and every size as drawn.

A wire of a block that places these cells may cross a cell only on a layer that the cell leaves free:

| primitive | own metal | free across the cell |
|---|---|---|
| pair, mirror | Metal1 and Metal2 over the rows, Metal3 end straps beside the rows of a two-row cell | Metal3 over the rows, Metal4 and above everywhere |
| rarray | Metal1 and Metal2 | Metal3 and above |
| carray | Metal4 tracks, Metal5 and TopMetal1 plates, TopMetal2 tracks; in rows, TopMetal1 bars on the left and Metal3 bars on the right | Metal1 to Metal3 over the units and the ring |
| ring | Metal1 | Metal2 and above |

## Amplifier

kc_amp is the fully differential class-AB amplifier of the level-shifting paper (Section 2) at 1.5 V on the hv devices, with gain R2/R1 = 10 and 10 pF per output. It holds the core kc_amp_core and the resistor network kc_amp_rnet. The top cell, the core and the network are drawn and signed off with drc, lvs and pex, and every bench runs on the extraction of the cell it holds: op, thd, cmrr, offset, threein, psrr, noise and gain on kc_amp, stb, aux and slew on kc_amp_core with kc_amp_rnet or the bench's own network, and rnet on kc_amp_rnet. All are extracted with wiring capacitance only (parasitics "c"), for the reason given in signoff/kc_amp.toml.

`make sizing` runs `sizing/kc_amp.tcl`, which reads the gm/id table `sizing/devices.tbl` and writes the dictionary build/sizing/kc_amp.dict and the report docs/kc_amp-sizing.md. The report gives the operating point, every device size with its rows and outline, the core's floorplan of three bands, the VDDP window at every corner and at 1.2 V, the supply current by branch, the output common mode of the replica balance, the offset and rejection budget, the local loops, and the predicted figures beside those of the last sign-off run at tt_27 (sizing/kc_amp-simulated.txt, copied by `sizing/simulated.tcl` from that run, from the runs of `make figures` and from the extracted netlists), the layout's imbalance beside the schematic's, and the wiring capacitance of the pairs' nets. The outlines come from the last build (sizing/kc_amp-outlines.txt, written by `tclsh sizing/outlines.tcl`). The sizing stops where kc_amp_ccompp, kc_amp_ccompn or kc_amp_cloop would take more than 70 % of the unit places of one row. `make bias-sizing` runs `sizing/kc_bias.tcl`, which sizes the second release's bias reference from its equation on the same table, writes build/sizing/kc_bias.dict and the report docs/kc_bias-sizing.md, and runs a schematic study of the sized circuit on the kit's models at the 15 corners and at 1.35 V and 1.65 V for the report's simulated column. `make sweep` reruns the ngspice sweeps of the table (`sizing/sweep.tcl`, tt, ss, ff, sf and fs at 0, 27 and 100 C, one thread per run), at L of 0.45, 1, 2, 4 and 8 um for the NMOS and 0.4, 0.8, 1, 2, 3, 4 and 8 um for the PMOS, so that every primitive's length is on the table for tools/pelgrom.tcl. After `make signoff`, `make check-report` fails when the committed report differs from one made from that run; a change of the design is therefore followed by `make`, `tclsh sizing/outlines.tcl`, `make signoff`, `make figures`, `tclsh sizing/simulated.tcl`, `make sizing` and `make datasheet`.

`make` builds each matched group of the dictionary with its primitive (kc_amp_inpair, kc_amp_bias, kc_amp_auxarray, kc_amp_rfeedback, kc_amp_ccompp and so on), and `cells/amp.tcl` writes build/spice/kc_amp.spice: the groups' own subcircuits, then kc_amp_core, kc_amp_rnet and kc_amp from the netlist writer in lib/amp.tcl. Every element is a kit device, and every device of the core is in a group: kc_amp_nout holds the NMOS outputs and the four bias devices that copy their current, each on a gate of its own. The long groups are drawn in two rows, kc_amp_ccompp and kc_amp_ccompn in four and kc_amp_cloop in six, so that the core's bands are of similar width. The groups that hold the nets of both sides (inpair, load, pout, nout and auxarray) are drawn with shields.

| pin | kc_amp | kc_amp_core | kc_amp_rnet | function |
|---|---|---|---|---|
| inp, inn | in | | in | signal inputs |
| zp, zn | | in | out | main amplifier inputs, fed by R1 and R2 and lifted to VDDP by ICM |
| q, qd | | in, out | out | auxiliary loop: sense input and drive output, joined in kc_amp |
| pb, pbd | | in, out | out | balance loop: sense input and drive output, joined in kc_amp |
| outp, outn | out | out | in | outputs, outp in phase with inp |
| vcm | in | in | in | output common-mode reference |
| ibias | in | in | | 5 uA sunk by the block |
| trim_sign, trim0 to trim5 | in | in | | offset trim code (Offset trim, below); every pin low is the middle code |
| vdd, vss | supply | supply | vss | 1.5 V and ground |

### Layout of the passives

kc_amp_rnet is drawn by `kutro::amp_rnet` (lib/amp.tcl) from its two arrays, each built by `kutro::rarray` from the dictionary: kc_amp_rfeedback holds both R1 and both R2 interleaved about one centroid (units of 10 kOhm), and kc_amp_rsense holds both 20 R1, the 10 R2 to q and the balance replica of 10 R2 (units of 50 kOhm). `kutro::assemble` (lib/assemble.tcl) stacks the arrays centred on one vertical axis, takes every pin up or down on metal3 to a lane of its own beside its array, and runs each lane on metal4 to its net's trunk in a channel beside the arrays, where the port is labelled: the two nets of each pair (inp and inn, zp and zn, outp and outn) in channels mirrored about the axis, the others on the left. Magic writes the arrays' structures into the network's GDS without EXTBlock, so the build copies each array's EXTBlock boxes into them.

### Layout of the top cell

`kutro::amp_top` (lib/top.tcl) draws kc_amp: kc_amp_core at the top and kc_amp_rnet under it, both on the core's axis, placed as the instances xcore and xrnet of the schematic, whose netlist cells/amp.tcl writes. The nets they share (zp, zn, outp, outn, q, pb and vcm) run on metal4 lanes in a channel between them, each reached from the cells' trunks on metal3 columns; each pair takes one lane height and columns mirrored about the axis, started at the same height. The rnet's vss rises to the core's vss rail. The signal ports inp, inn, outp, outn, vcm and ibias are labelled on metal3 at the cell's bottom edge, vdd and vss on metal4 at the left ends of the core's rails, and the inner nets zp, zn, q and pb on their lanes and x, xn and vddp on the core's trunks, in the top cell. The GDS depends in the Makefile on the core's, the network's and the schematic.

### Layout of the core

`kutro::amp_core` (lib/core.tcl) draws kc_amp_core from the sizing dictionary and the built group cells; the netlist writer's procedure that lists the core's instances is `kutro::amp_core_subckt`. It places the cells in the bands and lines of the dictionary, each group that holds both sides with the centre of its units on the vertical axis and the other groups of its line beside it, the PMOS band under a vdd rail at the top and the NMOS band over a vss rail at the bottom. The core adds only wires, vias, rails and labels:

- Every pin is tapped on metal3 at a slot of 1 um of its own, over its cell on a layer that the cell leaves free, and taken up or down to a metal4 lane of its own in the channel beside its line. The two nets of a pair (x and xn, outp and outn, zp and zn, cxp and cxn, ngp and ngn) are tapped on slots mirrored about the axis.
- Each lane runs to its net's metal3 trunk. The trunks of x, xn, cxp, cxn, ngp and ngn run beside the axis over the cells, mirrored, so that their lanes stay short; the others run in side channels, a pair's two nets mirrored about the axis.
- The sources and rings on vdd of the PMOS groups on the axis (load and pout) reach the vdd rail on one metal3 strap 3 um wide down the axis of their band, and those on vss of the NMOS groups on the axis (nout with its output bias copy, sink and the input pair's ring) the vss rail on another, so that each pair of sources that sets the output current sits on one strap. The strap takes every row's source bus of a two-row group at the axis, and load, pout and nout draw their source bus 1.0 um wide, so that the drop along a row stays small (design review, TR6).
- Every port is labelled on its trunk, vdd and vss on their rails at the axis, where their straps leave, and the inner nets x, xn, tail, vddp and cm are labelled on their trunks, so benches can probe them on the extraction.

Its GDS depends in the Makefile on every group cell, and the build copies the EXTBlock boxes of the rppd arrays into their structures, as for the network. `make picture` draws build/picture/kc_amp_core.pnm and build/picture/kc_amp.pnm with Magic's `plot pnm` under a virtual display (Magic plots in colour only on a display) and converts them to docs/kc_amp_core.png and docs/kc_amp.png with netpbm's pnmtopng; it needs Xvfb and pnmtopng (Debian's xvfb and netpbm). The recipe starts Xvfb itself and waits for the display that Xvfb names on a pipe once it is ready (-displayfd), because xvfb-run can miss Xvfb's ready signal and then waits for ever: a clean-clone run of .ci/run stood still in `make picture` for 18 minutes on a loaded machine, with Xvfb up and Magic never started. Plotting kc_amp_core alone took 139 s of one core in a one-off run.

The capacitors and the core's own resistors (RCM, Rlarge, Rc, the VDDP resistor and Rz) stay with the core, in the arrays kc_amp_rcore, kc_amp_rcomp, kc_amp_ccompp, kc_amp_ccompn and kc_amp_cloop. Each side's Cc (20 units of 0.175 pF) and Cbat (8 units) stand in an array of their own, kc_amp_ccompp for outp's side and kc_amp_ccompn for outn's, drawn with `-mirror 1` so that the two are mirror images about the core's axis; they share a line of the passives band 20 um apart, twice the usual gap, so that the inner trunks and a shield run between them. A vss track 1 um wide runs down the axis of the passives band from the vss strap to 2 um below the vdd strap, between the inner trunks of each pair where no strap does, and over the line of the two arrays it rises to metal4 as a shield between them (fourth review, FR1 and FR7). `make check-coupling` (checks/coupling.tcl) reads the extracted kc_amp_core and kc_amp of the last sign-off run and fails where the capacitance between two opposite nets among X, CX, NG and Z (x and xn, x and cxn, xn and cxp, cxp and cxn, x and ngn, xn and ngp, ngp and ngn, zp and zn) is above 20 fF; the sizing report lists each. The slew bench replaces kc_amp_rnet by its own gain-1 network (design review, DR7), so the core must keep its compensation and its local loops' parts; placed with the core's transistors, these arrays also keep the wires to X, the outputs and the gate lines short, off the top cell. Each is a cell of its own in signoff/kc_amp.toml, with drc, lvs and pex, and each matched pair in it (RCM, Rlarge, Rc, Cc and Cbat) is common-centroid. The rppd lengths come from the kit's model: 260 Ohm a square over w + 0.012 um and 35 Ohm um of head resistance at each end, so that arrays of different unit widths keep their ratios.

The bench benches/rnet.sp holds every terminal of the extracted network at one voltage, steps one node at a time by 10 mV, and takes each resistor from the current at its far end; the core's pairs take 10 mV each, and the capacitor pairs 1 V at 1 MHz on their top plates. It prints the error of R2/R1 on each side against 10, of R1 and of 20 R1 across the sides, of each 10 R2 against ten R2, and of each pair, and err_pct, the largest, which the project's own row rnet_err_pct holds to 1 % at every corner.

The auxiliary loop holds Q at VDDP through a 1:1:10:10 PMOS array whose second unit is the diode of its gate line, so Q is the loop's only slow node and CQ compensates it. The balance loop holds PB at Q across a replica of 10 R2 to vcm with an OTA and a Miller capacitor across the replica unit, and mirrors ten times the replica current into a sink at each output. The NMOS outputs are biased from a copy of the load current, so both output devices carry the same current at every corner.

| bench | cells | prints |
|---|---|---|
| benches/op.sp | kc_amp | iq_ua (supply current with the 5 uA bias source), vocm_err_mv, and vddp_v and icm_ua for the record |
| benches/aux.sp | kc_amp_core, kc_amp_rnet | pm_deg of the auxiliary loop, then of the balance loop, by injection between drive output and sense input, their DC gains, and the settling of q and both outputs after a 100 mV common-mode step |
| benches/stb.sp | kc_amp_core, kc_amp_rnet | gain_db, the open-loop gain at 1 Hz in the gain-10 network (the differential output over v(zp) - v(zn) for a differential input, each output driving R2), then pm_deg, gbw_mhz and, for the record, gain_unloaded_db at 1 Hz of the differential loop gain at unity feedback, by injection at both outputs; the crossing measures may fail |
| benches/gain.sp | kc_amp | gain_cl_db, the open-loop gain from two closed-loop operating points at +10 mV and -10 mV of differential input (change of the differential output over change of v(zp) - v(zn)), and the closed-loop gain gain_cl_vv; no row reads it, and tests/gain.test holds gain_db of the stb bench to it within 0.5 dB at tt_27 |
| benches/thd.sp | kc_amp | thd_db of harmonics 2 to 9 against the fundamental, by integrals over the second period of a 10 kHz differential sine, swing_vpp, and gain_10k_vv, the closed-loop gain of an AC run at 10 kHz that scales the drive to 1.5 Vpp of differential output; a swing more than 1 % away from 1.5 Vpp fails the run |
| benches/cmrr.sp | kc_amp | cmrr_db at 1 kHz from a differential and a common-mode AC run of 1 V each; the second run reads the first by its plot, so a mismatch sample holds for both |
| benches/offset.sp | kc_amp | vos_mv, the differential output at zero input over the closed-loop gain gain_vv of a 1 mV step in the same run, positive when the output is |
| benches/threein.sp | kc_amp | the level-shifting paper's three cases at 20 mV peak and 100 kHz (common mode only, inp alone, complementary), fundamental of the differential output over the third period: agree_pct of the last two and cm_rejection_db of the third over the first |
| benches/slew.sp | kc_amp_core with a gain-1 network of R2 = 200 kOhm in the bench | sr_v_us, the lesser of the 20 % to 80 % rising and falling rates of a 1 Vpp differential pulse at 500 kHz, vocm_v at the operating point and vocm_pulse_v during the pulses |
| benches/psrr.sp | kc_amp | psrr_vdd_db and psrr_vss_db at 1 kHz on the differential output against the differential gain, and the output common-mode slopes vocm_slope and vocm_slope_vss apart |
| benches/noise.sp | kc_amp | vn_1mhz_nv, the noise density at 1 MHz referred to a differential drive of both inputs |
| benches/va.sp | kc_amp beside the behavioural model kc_amp_va, each with its own bias source and loads | one DC sweep of the differential input from -160 mV to 160 mV in 0.5 mV steps and one AC point: va_gain_err_pct (the open-loop gain from z to the outputs at 10 mV each way, as in benches/gain.sp), va_cl_gain_err_pct (closed-loop gain at 10 kHz), va_swing_err_pct (the differential output where the closed-loop gain, the derivative of the sweep, has fallen by 1 % from that at zero, the lesser of the two ways) and va_offset_err_mv (the model's offset less the block's, each the zero-input output over the gain at zero), each as a magnitude |

Every sign-off bench but kc_bias's start-up bench starts its operating point warm, near the block's own state at the run's supply and corner. make writes each bench into build/decks/warm with tools/warm.tcl, and the configurations run those copies, while the calibration tests run the benches as written. Each net of the core and of the reference that the deck reaches gets a `.nodeset` at a + b vdd + cn sn + cp sp, plus vcm for the output nets. sn and sp are the NMOS and PMOS process skews (0 at tt, 1 at ss, -1 at ff, 0.5 and -0.5 at sf and fs), which the deck reads from the oxide factor that the kit's corner library sets for each device (1.04 at ss, 0.96 at ff), since a deck cannot see signoff's corner. The coefficients stand in benches/warm/kc_amp_core.txt and benches/warm/kc_bias.txt, fitted by least squares to the nets that the op bench (the iout bench for the reference) prints on the extraction at nine corners (tt_27 and ss, ff, sf and fs at 0 C and 100 C) and 1.35, 1.5 and 1.65 V. `make warm-table` runs those 54 runs and writes both tables, outside CI, with its nets decks started warm from the committed tables. The first tables were fitted from the 25 runs of the core that converged cold (ss_0 and fs_0 at 1.35 V took the transient fallback) and then refitted from all 27. The fit has no temperature term, and its largest residual over the runs it was fitted to is 79 mV for the core (glb at ss_100 and 1.35 V) and 37 mV for the reference. A table of the tt_27 values alone, as a + b vdd, brought Newton to every one of the 27 op runs but ss_0 at 1.35 V, where it still fell back; with the skews, all 27 converged by Newton in 23 to 76 iterations against 222 to 671 for gmin stepping from 0 V (one-off runs of the op bench with a fit of the same form to the first runs, before the tables were written by the tool). The sizing dictionary's equations were not used, since they give the gate voltages at tt only, and the corner shifts them by up to 90 mV.

A nodeset must name a net that the simulated netlist has, and ngspice stops with a syntax error on a nodeset whose value is an expression and whose net is missing. The sign-off's extraction names the core's nets from the schematic (xcore_tail in kc_amp), but a layout fault's extraction keeps only the labels of the top cell. So kc_amp_core labels every inner net on its trunk, kc_amp labels them again as xcore_NET, kc_front as xamp_xcore_NET and xbias_NET, and kc_bias its inner nets, each under the name of the sign-off's netlist. `tclsh tools/warm.tcl check NAME`, which `make signoff` runs after each configuration, fails where a sign-off run's log names a nodeset that ngspice ignored or refused, ngspice's transient fallback or a failed operating point, so no row takes its figure from a state that Newton, gmin and source stepping all missed: at ss_0 and 1.35 V the fallback returned outputs 311 mV above vcm, where a 20 us supply ramp held for 400 us settles at 17.94 mV, the figure that the warm op bench reads there. It prints the same counts for each fault's runs without failing on them. A fault may leave the block with no operating point that the three methods find (out1 cut from ibias leaves the amplifier's bias net floating), and with the fallback switched off in the decks (`optran 1 1 1 0 0 0`) such a run errors, so the fault was caught by no figure (front_unjoined_vocm and rs_short_iq in the working tree's run); the decks keep ngspice's fallback and the check holds the sign-off's own runs.

Under KLU the warm decks drop `noopiter`, so Newton starts from the nodesets. Newton stops within reltol of the solution, and from a start that is already close it stops sooner than the last steps of gmin stepping do: at the default reltol of 1e-3 one Monte Carlo sample's vocm_err_mv read 0.108 mV from its value at a reltol of 1e-6, and the balance loop's margin of the aux bench up to 0.6 deg. So the benches whose figures are operating points (op, offset, cmrr, psrr, the three trim benches, iref, iout and gm) and kc_front's aux stop Newton at a reltol of 1e-5 (warm.tcl's -reltol), which put both within 0.0001 of their tight values for one to three more iterations. kc_amp's aux keeps `noopiter` (warm.tcl's -gmin), whose gmin stepping from the nodesets reads the margins to 0.001 deg, since a tighter reltol would slow its transient, which takes most of its time; kc_front's aux has no transient (tools/frontdeck.tcl's loops kind drops the common-mode step, which kc_amp's aux reads for the core and its network). stb and noise keep `noopiter` on the sparse solver, where plain Newton made the solver reorder at every step (one stb run at tt_27 took 30 s of CPU against 7.9 s). A nodeset does not survive an alter, so the trim bench takes each bit's weight as the second point of a DC sweep of its selector from off to on, and the trimmed sample at 0 C and 100 C as the second point of a temperature sweep from 27 C: one sample at tt_27 took 543 Newton iterations and 6.1 s against 1,943 and 10.0 s, with the same code and the drift 0.0002 mV apart. The va bench sets reltol to 1e-4, since its swing comes from the derivative of a sweep in 0.25 mV steps, which at 1e-3 moved by up to 3 % with the solver's start. stb keeps the sparse solver because KLU loses its small probe currents on the ideal stand-ins of tests/bench_stb.test, and ngspice runs no noise analysis under KLU.

The benches are written for the CI's time as well (the report Sign-off time). An ac analysis computes its own operating point, so no bench runs an op before one. The offset bench steps one differential source, through two ideal sources at the inputs, between its two operating points. Each transient holds its step to a maximum above its print step (thd and threein 100 ns, aux 50 ns, slew 20 ns), and the step control refines it where the waveform asks. benches/tolerances.txt gives how far each row may move under such a change, and `tclsh tools/agree.tcl BEFORE AFTER benches/tolerances.txt` sets the values.csv of two sign-off runs side by side against it. Source stepping in place of gmin stepping once reached an offset 0.028 mV away, more than the offset bench's tolerance of 0.01 mV, because the iteration stops within reltol of each node voltage; the warm start's Newton at reltol 1e-5 moved no Monte Carlo sample by more than 0.0004 mV but those where the landed decks had taken the transient fallback (Sign-off time).

The loop gain of the stb and aux benches is Middlebrook's combination of a voltage-injection and a current-injection run, T = (Tv Ti - 1) / (Tv + Ti + 2), and the phase comes from cph(), taken from -180 deg where the loop starts near 180 deg, so a loop of positive feedback reads a negative margin. Without mismatch the schematic's differential output carries no common-mode or supply signal, so cmrr_db, cm_rejection_db and both PSRR figures read above 200 dB there, a numerical floor. On the extraction they read the layout's own imbalance, which the sizing report gives beside the schematic's figures (`make figures` runs those benches on the schematic at tt_27, and the offset bench's nominal sample on the extraction, which the sign-off run's mismatch samples leave out). The stretch row cmrr_mc_db holds the cmrr bench to 60 dB over 40 mismatch samples at tt_27. The fault cc_tenth cuts Cc to a tenth of its units in the built dictionary, rebuilds every layout with `make all`, and is caught by pm_deg on the extracted core.

### Views of kc_amp

| view | committed file | made by | held by |
|---|---|---|---|
| layout | (none; build/gds/kc_amp.gds) | `make` | signoff drc, lvs and pex |
| schematic | (none; build/spice/kc_amp.spice) | `make` (cells/amp.tcl) | signoff lvs |
| LEF | lef/kc_amp.lef | `make lef` (cells/lef.tcl writes build/lef/kc_amp.lef and the target copies it) | signoff lef, and rebuilt against build/lef/kc_amp.lef |
| datasheet | docs/kc_amp-datasheet.md and its plots in docs/datasheet/ | `make datasheet` (tools/datasheet.tcl), after `make signoff` | `make check-datasheet` |
| symbol | xschem/kc_amp.sym, with the testbench xschem/kc_amp_tb.sch | `make` netlists the testbench into build/xschem/kc_amp_tb.spice | tests/xschem.test |
| behavioural model | va/kc_amp.va | `make`: OpenVAF compiles build/va/kc_amp.osdi, and va/model.tcl writes its parameters to build/va/kc_amp.model | the va bench and its rows, and the fault va_gain_double |

The LEF is written by Magic's `lef write -hide` from the drawn top cell. Each port is a pin on the metal of its label, cut out of the obstruction: the signal ports as metal3 columns from the bottom edge, vdd and vss as metal4 at the left ends of the core's rails. inp, inn, vcm and ibias are inputs, outp and outn outputs, vdd is inout power and vss inout ground (set on the ports by `kutro::amp_top`). All other metal of each layer is one obstruction. `make` writes build/lef/kc_amp.lef only; after a change of the top cell, `make lef` copies it to lef/kc_amp.lef, which is then committed, and the sign-off's rebuilt check fails until it is (design review, DR6).

The behavioural model has the block's pins and holds the feedback network (R1, R2 and the sense resistors), the level shifting, the core's differential gain with two poles, the output limits, the input offset, the output common mode and the supply current:

| parameter | meaning | taken from |
|---|---|---|
| r1, r2 | network | sizing dictionary |
| a0 | open-loop gain from z to the outputs under the network's load | gain_db of the last sign-off run at tt_27 |
| fp1, fp2 | dominant and second pole, placed so that the gain crosses unity at gbw_mhz with the margin pm_deg | gbw_mhz and pm_deg at tt_27 |
| vos | input offset, in series with inp | vos_mv, the extracted block's nominal offset |
| vocm_err | output common mode less vcm | vocm_err_mv at tt_27 |
| vdsat_p, vdsat_n | each output's limits below vdd and above vss, with a limiter x / (1 + (x/h)^8)^(1/8) about their middle | saturation voltages of pout and nout in the sizing dictionary |
| icm, zdrop, gaux | ICM into each z from vdd, the z common mode below vdd where it is icm, and the auxiliary loop's transconductance (its DC loop gain over R1 parallel R2), never negative | icm_ua and aux_dc_db at tt_27, with R1, R2, vicm and vcm |
| zlow, zhigh | the input pair's window of z above vss and below vdd, outside which the gain falls within about 10 mV | vgs and saturation voltages of inpair, bias and load in the sizing dictionary |
| ibias0, vgs_bias, gmid_bias | the bias pin as the bias array's diode | sizing dictionary |
| iq | the core's own supply current at the nominal bias, scaled with the bias pin's current | iq_ua at tt_27, less the bias, both ICM and the sense resistors' currents |

The input common-mode range follows from the last two rows. The z nodes follow the input common mode at about 0.27 V/V through the weak auxiliary loop, so the gain holds while the input common mode keeps z inside the input pair's window. The sizing dictionary keeps the operating points that the model reads under its key points, and the tt_27 figures come from sizing/kc_amp-simulated.txt, which `make check-report` holds to the last sign-off run. A change of the design is therefore followed by the model on the next `make`. The model has no process or temperature terms.

The datasheet is written by tools/datasheet.tcl from the last `signoff run signoff/kc_amp.toml` (spec/values.csv, report.json and the benches' own data in its run folders), the runs of `make figures`, the configuration's rows, the sizing dictionary, the committed LEF and signoff/pending. It gives the pins, the operating conditions, every row's least, tt_27 and greatest value with their corners beside the schematic's at tt_27, the Monte Carlo and stretch rows, the area, the figures of merit at every corner beside those of the level-shifting paper (Tables 2 and 3) and the DTMOS paper (Table 1) that tools/fom.tcl recomputes from their printed figures, what was not simulated, and the pending rows. `make signoff` records the commit (`git describe --always --dirty`) and the date of each run in build/log/NAME.run, which the datasheet names. Its plots are drawn by ngspice's gnuplot command from the run's data rounded to four digits: the loop gain at tt_27 and at the corner of least phase margin (written by the stb bench), the harmonics of the thd run at tt_27, a histogram of the offset samples at tt_27, and the slew bench's pulse (written by the slew bench). `make picture` draws docs/kc_amp.png beside docs/kc_amp_core.png. `make check-datasheet` writes the datasheet again into build/datasheet/made and fails where a word of it differs from the committed one, or a figure by more than 0.1 %, or a plot at all, the run's commit and date aside (a figure that is the small difference of two large ones, such as va_gain_err_pct, moves in its fourth digit from run to run). After a sign-off run that moves a figure, `make datasheet` is run and the result committed.

The xschem symbol has the pins of the kc_amp subcircuit in order and netlists as `@name @pinlist kc_amp`. The testbench holds kc_amp at gain 10 with 10 pF loads and prints tb_gain_vv (the closed-loop gain at 1 kHz) and tb_vocm_mv. It is the bench tb of signoff/kc_amp.toml, which no row reads; tests/xschem.test netlists it, checks the instance line's pin order, and runs it with `signoff sim` on the extracted block at tt_27 against a hand calculation of the closed-loop gain from the last run's gain_db.

## Bias reference (second release)

kc_bias is a self-biased constant-gm reference (Bias reference sizing, made by `make bias-sizing`): an hv NMOS diode M1 and M2 of K = 4 units of M1 share a gate, Rs in M2's source sets I Rs to VGS(M1) - VGS(M2), and a PMOS mirror holds both currents equal and copies them to four outputs. A start-up injector from the PMOS gate line into the NMOS gate line conducts while the core is off; a detector on the NMOS gate line turns it off once the core runs, against a long PMOS pull-up. Every device sits in a group cell drawn by a primitive from build/sizing/kc_bias.dict, and `tclsh cells/bias.tcl` (run by `make`) writes the schematic build/spice/kc_bias.spice from them.

| group cell | primitive | devices |
|---|---|---|
| kc_bias_nmos | `kutro::mirror -sources own`, two rows | M1 (4 fingers of 5/4 um, source on vss) and M2 (16 fingers, source on Rs), one gate line |
| kc_bias_pmos | `kutro::mirror`, two rows | P1 (into M1), P2 (the diode on M2's drain) and out1 to out4, 4 fingers of 10/4 um each |
| kc_bias_rs | `kutro::rarray` | Rs as two matched halves in series, each two units of rppd 1/15 um |
| kc_bias_start | `kutro::mirror -gates own -sources own`, two rows | the injector (2 fingers of 1/1 um) and the detector (8 fingers) |
| kc_bias_pullup | `kutro::mirror`, two rows | the pull-up, 4 fingers of 0.5/16 um |

`kutro::bias_top OUT` draws kc_bias from the built group cells and build/sizing/kc_bias.dict (it takes no options): `kutro::assemble` stacks them in a column from the NMOS at the bottom to the PMOS at the top, each pin rising on metal3 to a metal4 lane of its own beside its cell, each lane run to its net's metal3 trunk in a channel on the left. The ports are labelled on their trunks; the inner nets (ng, pg, rs, mid and st) have trunks and no label. A metal2 pin on a bus that a two-row cell's metal3 strap joins rises at the strap's own via. It keeps the schematic's writer's netlist and copies the EXTBlock boxes of kc_bias_rs.

| pin | function |
|---|---|
| out1 to out4 | about 5 uA each, sourced from vdd into a consumer's ibias pin |
| vdd, vss | 1.35 V to 1.65 V and ground |

The benches feed its rows (signoff/kc_bias.limits.toml): benches/iout.sp (each output into 0.75 V, the supply from 1.35 V to 1.65 V, the outputs from 0.5 V to 1.0 V, the match over the four and the reference's own current), benches/gm.sp (output 1 into the row's diode-connected NMOS load, gm from an AC current into its node) and benches/startup.sp (a 10 us supply ramp from every node at 0 V, the time until each output holds 90 % of its current at the operating point; a reference that never gets there fails its measure, and with it the run). tests/bench_bias.test holds each on ideal stand-ins. `signoff run signoff/kc_bias.toml` signs off kc_bias and its group cells (drc, lvs and pex with rc parasitics) and the rows after extraction, and plants its faults: startup_removed (the start-up left out of layout and schematic, caught by startup_us), rs_short_lvs and rs_short_iout (a metal4 strap from Rs's top to vss in the layout, caught by lvs and iout_ua) and out_open (output 1's lane cut in the layout, caught by lvs). After extraction, in the sign-off run of the working tree after commit 7511cfe:

| row | least (where) | greatest (where) | limit |
|---|---|---|---|
| iout_ua | 3.95 uA (sf_0) | 6.51 uA (fs_100) | 3.5 uA to 7.5 uA |
| gm_us | 62.8 uS (ss_100) | 80.9 uS (ff_0) | 58 uS to 90 uS |
| line_pct | 1.19 % (sf_100) | 1.77 % (fs_0) | at most 3 % |
| compliance_pct | 0.252 % (sf_0) | 0.265 % (fs_100) | at most 2 % |
| match_pct | | 0.92 % (mean plus 3 sigma of 40 samples at tt_27) | at most 2 % |
| startup_us | 8.11 us (ff_100) | 11.2 us (ss_0) | at most 20 us |
| iq_ref_ua | 9.11 uA (ss_0) | 14.3 uA (ff_100) | at most 20 uA |

Without its start-up the block stays off at 14 of the 15 corners through the 40 us of the bench; at ff_100 leakage starts it after 37 us, past the row's 20 us (the fault's run).

## Amplifier on its reference (second release)

kc_front is the amplifier fed by its own bias reference: kc_bias's out1 drives kc_amp's ibias in place of the ideal 5 uA, and out2 to out4 are pins for other blocks (architecture, Second release, Amplifier with its reference). Its rows are locked in signoff/kc_front.limits.toml.

| port | use |
|---|---|
| inp, inn, outp, outn, vcm | the amplifier's, as in kc_amp |
| out2, out3, out4 | spare outputs of the reference, about 5 uA each into a load near 0.75 V; open when unused |
| vdd, vss | 1.5 V supply and ground |

`tclsh cells/front.tcl` (run by `make`) writes the schematic build/spice/kc_front.spice from those of kc_amp and kc_bias and the instance lines of `kutro::front_subckt` (lib/front.tcl). `kutro::front_top OUT` draws kc_front from the built kc_amp and kc_bias, placed as the instances xamp and xbias of that schematic: kc_bias stands to the left of kc_amp, flipped so that its trunks face the amplifier, with the two bottoms aligned. out1's trunk drops to a metal4 lane under both cells that runs to the amplifier's ibias column (the inner net ibias, labelled on the lane). The signal ports and out2 to out4 reach the bottom edge on metal3. vdd and vss are metal4 straps from the left edge to the left ends of the amplifier's rails, where the reference's own trunks rise to meet them. The amplifier's inner nets that the op bench probes are labelled again in the top cell under the names of signoff's flattened netlist (xamp_xcore_vddp, xamp_zp and xamp_q), so the bench reaches them under a layout fault too. `make lef` copies its LEF, lef/kc_front.lef, as it does kc_amp's.

kc_front runs the five benches whose figures the bias level moves (fourth review, FR4), each written by make from kc_amp's bench with `tools/frontdeck.tcl`, so the stimuli, loads and probes are kc_amp's. op and thd run the extracted kc_front with out2 to out4 open, so iq_ua is the supply current of both blocks. The loops of stb, aux and slew open between kc_amp's core and its network, which kc_front's extraction joins, so these three run the extracted kc_bias (rc, as in its own sign-off) into the extracted kc_amp_core with kc_amp's network, as kc_amp's own stb, aux and slew run its core. tests/frontdeck.test holds the rewritten op and stb on stand-ins: on a 5 uA reference they read what kc_amp's benches read on the ideal source, and on a 7 uA one the op's supply current is 2 uA higher and the stb's loop gain 2.92 dB higher. The iref bench (benches/iref.sp, run by `make figures` at tt_27, ss_0 and ff_100, read by no row) reads the reference's current into the amplifier through an ammeter. The sizing report (On its own reference) gives the current, gain, phase margin, VDDP and supply current beside kc_amp's on the ideal 5 uA.

`signoff run signoff/kc_front.toml` signs off kc_front (drc, lvs and pex with c parasitics, as kc_amp's sign-off extracts kc_amp), the cells its benches place, the rows at the 15 corners after extraction, and its faults: rs_short_iq (the rs_short patch of kc_bias, caught by iq_ua at 232 uA to 384 uA), front_unjoined_lvs and front_unjoined_vocm (a gap in the lane from out1 to ibias in kc_front's layout, caught by lvs and, with the amplifier's bias unfed, by vocm_err_mv at -438 mV). In the sign-off run of the working tree after commit a1fa8b4, with the offset trim built into kc_amp (1,234 s of CPU, faults included):

| row | least (where) | greatest (where) | limit |
|---|---|---|---|
| gain_db | 58.50 dB (ff_100) | 59.85 dB (sf_0) | at least 40 dB |
| pm_deg | 56.0 deg (ff_100) | 66.4 deg (ss_0) | at least 45 deg |
| thd_db | -92.7 dB (sf_0) | -86.1 dB (fs_100) | at most -46 dB |
| vocm_err_mv | -13.1 mV (ff_100) | 3.4 mV (ss_0) | within 100 mV |
| aux_pm_deg | 56.4 deg (ff_100) | 93.3 deg (ss_0) | at least 45 deg |
| iq_ua | 92.8 uA (ss_0) | 128.5 uA (ff_100) | at most 150 uA |
| gbw_mhz (stretch) | 2.31 MHz (ss_100) | 3.20 MHz (ff_0) | at least 2 MHz |
| slew_v_us (stretch) | 1.90 V/us (ss_0) | 3.59 V/us (ff_100) | at least 2 V/us, missed |

The slew rate follows the reference's current: 3.96 uA at ss_0, where kc_amp reads 2.49 V/us on the ideal 5 uA. The miss stands in signoff/pending as kutro:stretch:front_slew_v_us. The reference's current differs between its extractions: the iref bench read 4.77 uA at tt_27 with kc_bias extracted with rc and 4.88 uA with c (one-off runs of `signoff sim signoff/kc_front.toml iref` before the offset trim, the latter with a copy of the configuration in build/scratch), so kc_front's op and thd, on its c extraction, see about 2 % more current than the reference gives with its wire resistance. With c in both, the iref bench read the same supply current and VDDP as op on kc_front (105.19 uA and 1.1048 V at tt_27): the top cell joins the two blocks as the bench does.

## Offset trim (second release)

kc_amp carries the first of the second release's trim options (architecture, Second release, Offset trim options). `sizing/kc_amp.tcl` leaves it off by default, which draws the amplifier as the first release did; the Makefile builds it with `-set "offset_trim 1"` (AMP_OPTIONS), and the sizing report's section Offset trim gives its predicted step, range and share at every 27 C corner.

| pin | kc_amp, kc_amp_core, kc_front | function |
|---|---|---|
| trim_sign | in, static 0 V or vdd | the direction: low moves the offset down, high up |
| trim0 to trim5 | in, static 0 V or vdd | the magnitude, trim0 the least significant bit |

The middle code is every pin low. The signed code runs from -63 (trim_sign low, every magnitude bit high) through 0 to +63 (trim_sign high); with trim_sign low the offset moves down by the code's magnitude in steps, with it high up, and magnitude 0 with either sign is the one zero. The pins follow vss in the port order of kc_amp, kc_amp_core and kc_front, and every bench ties them low unless it sets them.

The DAC is one PMOS mirror, kc_amp_tdac, fed by two units of the bias array into its diode, with outputs of 1, 2, 4, 8, 16 and 32 units. A bit that is off splits its current between X and X' through a matched pair of PMOS (one in kc_amp_tsplita beside X, one in kc_amp_tsplitb beside X', mirrored about the axis) whose gates sit on the input pair's tail, which holds the pair in saturation above X and X', so the two get equal halves and stay apart. A bit that is on goes through its switch in kc_amp_tswon to the node tm, which the sign's device in kc_amp_tsplita steers into X (trim_sign low) or the one in kc_amp_tsplitb into X' (high), so that no group cell holds both X and X' (a first layout with both sign devices in kc_amp_tswon put 47.4 fF between X and X', which `make check-coupling` failed in CI of commit a1fa8b4; with them apart it reads 14.4 fF, as before the trim). Every output is steered and none is switched off, so the DAC's current into X and X' together is the same at every code (fourth review, FR5), and its share is in the output bias: the tail grows from 20 to 22 bias units, so each load keeps about the first release's current. The switches are hv PMOS in group cells of their own, and kc_amp_tinvn with kc_amp_tinvp give each pin's complement; every group cell has its ring and dummies. A first design gave each side a DAC of its own (two mirrors of 110 units) with its bit steered into its own node when off; it met every row, but doubled the extracted block's transistors from 293 to 617 and with them the time of every run, to 5,807 s of CPU for kc_amp's sign-off (the run of the working tree after commit 8cc56e9), which left no room in CI's budget. The DAC as drawn has 489.

Trimming is done as the trim bench does it, at 27 C:
1. measure the offset at the middle code;
2. take trim_sign low where that offset is positive and high where it is negative (low moves the offset down);
3. with that sign, measure each bit's weight alone (the offset with that bit high, less the middle code's);
4. take the magnitude, among the 64, whose weights' sum leaves the least offset, and set it.

The trimdac bench measures the weights of both signs at the five 27 C corners, and benches/trimdac.tcl takes the range (the lesser way), the largest step and the least step in the direction of the code over the 127 distinct values of a DAC whose outputs add. The trimcm bench reads the output common mode at the full code each way at every corner. tests/trimdac.test and tests/bench_trim.test hold them on ideal stand-ins (a known offset and drift, a DAC with bit 3 0.4 mV low, both signs and both orders). In the sign-off run of the DAC as drawn (`make signoff` on the working tree after commit a1fa8b4, kc_amp 4,593 s of CPU):

| row | least (where) | greatest (where) | limit |
|---|---|---|---|
| trim_offset_mv | -0.170 mV (sample 15) | 0.193 mV (sample 28) | within 0.5 mV, 40 samples at tt_27 |
| trim_drift_mv | -0.465 mV (sample 2) | 0.741 mV (sample 27) | within 1.5 mV, the same samples at 0 C and 100 C |
| trim_range_mv | 17.94 mV (ff_27) | 18.55 mV (ss_27) | at least 12 mV |
| trim_step_mv | 0.285 mV (ff_27) | 0.296 mV (ss_27) | at most 0.5 mV |
| trim_monotonic_mv | 0.247 mV (ss_27) | 0.275 mV (ff_27) | at least 0.01 mV |
| trim_vocm_mv | -13.1 mV (ff_100) | 7.8 mV (ss_0) | within 100 mV, every corner |

The fault trim_bit_stuck ties the gate of bit 3's on switch to vss in kc_amp_core's layout only: lvs finds the gate on vss, and bit 3 always flows to the sign's side, so its weight alone falls to nothing and the step from code 7 to code 8 turns back (trim_monotonic_mv reads -16.3 mV at ss_27 in that run). With the gate on vdd instead, an operating point of the trimdac bench at tt_27 failed to converge even by ngspice's transient fallback (the run of the working tree after commit a1fa8b4), so that form gave no figure to catch it by. At the middle code the nominal sample's offset on the extraction is -0.000008 mV at tt_27 (`make figures`), and every first-release row holds at the 15 corners; with mismatch the offset row reads -4.32 mV and +3.73 mV as mean and 3 sigma at ff_0. In the same run 11 of the offset bench's 600 samples, one run each of aux and thd, two of the trim bench and two of va converged only through ngspice's transient fallback. Since the warm start (Checks and benches) no sign-off run does, and `make signoff` fails where one would; the fallback had moved sample 5 of the trim bench to another code and aux_pm_deg at ss_100 from 65.2 deg to 95.9 deg. The step worked apart at tt_27: a unit carries 1 uA / 47 = 21.3 nA (21.29 nA in a schematic run), the input pair's gm is 81.4 uS a side (the same run), so the offset at Z moves by 0.262 mV a step and at the inputs by 1.1 times that, 0.288 mV, against the trimdac bench's 0.291 mV on the extraction.

## Rejection trim (second release, study only)

The second trim option, which equalises the two ten-unit replicas that feed Z and Z' (architecture, Second release, Offset trim options), is not built. `tclsh study/cmtrim.tcl` (outside CI, about 4 minutes of CPU) runs its study on a copy of kc_amp's schematic with an ammeter in each replica output and an ideal source that adds a fraction k of one replica's current into the other side (study/cmtrim.sp), over 40 Monte Carlo samples at tt_27, and writes docs/cmtrim-study.md. In its run on the working tree after commit a1fa8b4 the untrimmed CMRR at 1 kHz ran from 47.6 dB, the k that nulls the common-mode leakage from -0.60 % to +0.44 % of a replica, and at that k every sample held at least 111.2 dB; a step of 0.2 % of a replica (39.6 nA) holds 63.0 dB at every sample and one of 0.1 % 69.0 dB. tests/cmtrim.test holds the study's own arithmetic. The DAC, its layout and its bench cmtrim wait (signoff/pending, kutro:release2:rejection_trim).

## Checks and benches

| command | what it holds |
|---|---|
| `make check` | tcltest suite in tests/: parameter errors, finger patterns, bench calibration on ideal stand-ins, own checks on small cases |
| `make check-centroid` | every pair, mirror, rppd array and cap_cmim array, the amplifier's groups among them, as Magic extracts it from its GDS (resistor and capacitor units joined through their inner nets into named elements), has each group of two or more matched devices on their common centroid within 0.01 um, and its single units in pairs about it (or alone on it) within 0.01 um. A cell with no group of two or more fails. Every transistor group has its source on one side, the same for all groups, or all groups are split evenly between both sides; the source is the net that every matched transistor shares, or, in a mirror drawn with -sources own, each group's own s1 to sn |
| `make check-protection` | every pair, mirror and rppd array, the amplifier's among them and those placed in kc_amp_core, read from the flattened layout that Magic writes, sits inside a closed ring of its own type (p+ around NMOS and rppd, n+ in an n-well that fills the ring around PMOS), with a dummy at both ends of every row |
| `make check-rings` | every ring cell, as Magic extracts it, has no device and exactly the ports and nets of its schematic |
| `make check-cuts` | every contact and via area of every cell's .mag has at least one cut in the GDS that Magic wrote, and every cut lies in such an area; a cell that places others (kc_amp_core, kc_amp_rnet, kc_amp, kc_bias and kc_front) is judged on its own shapes, the cells it places as cells of their own |
| `make check-outlines` | `sizing/outlines.tcl` takes the outline of each of the amplifier's group cells from its GDS and stacks the core's bands from them as the sizing dictionary lists them, each group that holds both sides on the core's axis and the others beside it: the stacked core lies between 1:2 and 2:1, the narrowest band is at least 75 % of the widest, and kc_amp_ccompp, kc_amp_ccompn and kc_amp_cloop each lie between 1:3 and 3:1. It writes the outlines to build/sizing/kc_amp-outlines.txt, which `make check-report` reads |
| `make signoff` | `signoff run` of every configuration in signoff/ (kc_amp, kc_bias, kc_front and kc_prims), each with its wall time and its CPU time (user and system, by GNU time, which .ci/run installs where it is missing), `tclsh tools/warm.tcl check` on its run logs (no transient fallback, no failed operating point and no nodeset on a missing net), and the table of tools/runtime.tcl: each bench's runs, their summed time and the time of one run, the extraction, LVS and DRC checks as signoff times them, and each fault's steps. A run's time is the wall time from its deck's writing to its log's last line, which for a one-thread ngspice run on a core of its own is its CPU time; the table's sum stands beside GNU time's CPU for the whole run. .ci/run prints its own wall and CPU time at the end |
| `make check-report` | the committed sizing report against one made from the sign-off run just done and from `make figures`, which runs every bench that a row reads on the schematic at tt_27, the offset bench's nominal sample on the extraction, and the op and offset benches at tt_27 on an extraction with rc parasitics (`-D extraction=rc`, the [vars] entry of signoff/kc_amp.toml), on the sparse solver as the benches op_sparse and offset_sparse (their decks in build/decks, written by make with klu taken out, since one rc extraction's operating point failed under KLU) into build/figures |
| `make check-coupling` | the capacitance between each pair of opposite nets of the core in the extracted kc_amp_core and kc_amp of the last sign-off run, at most 20 fF |
| `make check-datasheet` | the committed datasheets (kc_amp's with its plots, and the primitives' mismatch datasheet) against those made from the sign-off runs just done and from `make figures`, each figure of kc_amp's within 0.1 % |
| `make warm-table` | outside CI: the warm start's tables benches/warm/kc_amp_core.txt and benches/warm/kc_bias.txt, fitted by tools/warm.tcl to the nets that the op and iout benches print on the extraction at nine corners and three supplies (study/warm_amp.toml and study/warm_bias.toml), each run started warm from the committed tables |
| `make crossings` | outside CI: the crossings study (study/crossings.tcl with its own configuration study/crossings.toml, which includes signoff/kc_amp.toml and adds the mixed corners). It runs op, stb, aux and thd on the extraction at every process corner at 0 C and 100 C with VDD of 1.35 V and 1.65 V, and at ss with bcs passives, ff with wcs, and sf and fs with their passives swapped, at 1.5 V; and the sat bench (the op bench with every transistor's vds, vdss and ids printed, written by checks/saturation.tcl) on the schematic at the same crossings. checks/saturation.tcl gives each group of the core its least margin of abs(vds) over abs(vdss) among devices that carry at least 1 nA, and fails a group in triode. docs/crossings.md gives every crossing's rows against their limits and its least margin, and a miss stands in signoff/pending under kutro:crossing:CORNER_VDD |

The pair bench (benches/pair.sp) holds both drains of each extracted pair at one voltage and both gates at another, sinks a 10 uA tail from the common source (sources it for kc_ppair_m), and prints the larger drain current over the smaller, less one, in percent. The locked rows hold the NMOS pairs, and the project's own row ppair_m_err_pct in signoff/kc_prims.toml holds kc_ppair_m to the same 1 %. The mirror bench (benches/mirror.sp) feeds 2 uA a unit finger into the diode-connected first device, holds every other drain at its voltage, and prints the largest |Ik / (rk Iunit) - 1| in percent. The rppd array bench (benches/rarray.sp) puts 10 mV across each named resistor about mid-supply, takes each value from its current, and prints the larger error of R2/R1 against 10 and of 10R2/20R1 against 5. The cap_cmim array bench (benches/carray.sp) drives one capacitor's top plate at a time with 1 V AC at 1 MHz while every other plate is held, takes the plate capacitance from the bottom plate's current, and prints the largest error of a capacitor's value per unit against that of the largest capacitor. The project's own rows carray_r2_err_pct and carray_r4_err_pct hold kc_carray_r2 and kc_carray_r4 to 1 %, as the locked rows hold the one-row cells.

Each bench also prints the signed figure that a mismatch sample moves: the pair bench sweeps gate A against gate B and prints the input offset vos_*_mv, the gate difference at equal drain currents; the mirror bench each output's error out2 to out4 with its sign; the rppd array bench the R2/R1 and 10R2/20R1 errors r2r1 and r10r20 with their signs; the cap_cmim array bench each capacitor's error per unit against the largest with its sign. 26 stretch rows of signoff/kc_prims.toml take the sigma of these over 40 fixed-seed Monte Carlo samples at tt_27 on the extracted cells. `tclsh tools/pelgrom.tcl` gives each row's analytic sigma, from the kit's mismatch coefficients (read from its model files, with a stop where the kit's scaling of a coefficient is not the one the tool assumes), the cell's drawn netlist in build/spice and the gm/id of sizing/devices.tbl at the bench's current. `make datasheet` writes docs/kc_prims-mismatch.md from both (tools/mismatch.tcl), with the area a unit would need for half the sigma, and `make check-datasheet` fails where a row's simulated sigma lies outside 0.7 to 1.4 times its analytic value, unless signoff/pending lists it as kutro:mismatch:ROW with its reason, where a listed row lies inside the band, where a row has no figure, or where the committed datasheet differs from the one made from the run.

Planted faults are patches or scripts in tests/faults that signoff applies to a copy of the project. Each must be caught with the reason that it names, so that a crash of the check is no catch.

| fault | what it breaks | caught by |
|---|---|---|
| pair_aabb | pairs drawn AABB | `make check-centroid`, centroid offset of kc_pair_s |
| ring_removed | kc_pair_m drawn with no ring | `make check-protection`, devices with no closed ring |
| rarray_shifted | the rppd row repeated in place of mirrored | `make check-centroid`, centroid offset of kc_rarray_s |
| carray_sorted | the cap_cmim units sorted by capacitor | `make check-centroid`, the single unit of kc_carray_s off the centre |
| carray_rows_shifted | in an even number of rows, the upper rows a copy of the lower rows reversed in place of the lower rows turned about the centre, so each capacitor keeps its centre in x | `make check-centroid`, the centroid offset in y of kc_carray_r4 |
| mirror_singles_end | the single units of a one-row mirror at the row's end | `make check-centroid`, the single units of kc_mirror_m off the centre |
| alternate_direction | source and drain swapped from finger to finger | `make check-centroid`, opposite current directions of d1 and d2 in kc_mirror_m |
| via_edge_snap | vias snapped edge by edge, a grid step short at odd ring widths | `make all`, Magic's problems writing kc_mirror_grid |
| drop_ring_cuts | the Via1 cuts of one ring side taken out of kc_pair_grid's GDS | `make check-cuts`, via areas with no cut |
| cc_tenth | Cc cut to a tenth of its units in the built sizing dictionary, and every layout and the schematic rebuilt | signoff/kc_amp.toml, pm_deg on the extracted core |
| rcm_short_lvs, rcm_short_gain | a metal4 strap from the trunk of x to that of xn over kc_amp_rcore, across both RCM | signoff/kc_amp.toml, lvs of kc_amp_core, and gain_db on the extracted core |
| replica_open_lvs, replica_open_cmrr | the lane of the first ten-unit replica output of kc_amp_auxarray (to zp) left out | signoff/kc_amp.toml, lvs of kc_amp_core, and cmrr_db on the extraction of kc_amp |
| va_gain_double | the behavioural model's first pole node driven with twice its gain a0 | signoff/kc_amp.toml, va_gain_err_pct at tt_27 |

Test cases that fail and stay in are listed in tests/misses, and are reported without failing the run. A listed case that passes or does not run fails the run, as does a test file that errors while loading.

## Repository

| folder | contents |
|---|---|
| lib/ | package kutro: primitives, routing, the amplifier's netlist writer |
| cells/ | cell table, the Magic build script and the schematic drivers of kc_amp, kc_bias and kc_front |
| benches/ | ngspice decks, their tolerances under a change of solver (tolerances.txt) and the warm start's tables (warm/) |
| checks/ | own layout checks: extraction readers and the centroid and wiring judges (layout.tcl), the protection check (protection.tcl), the cuts check (cuts.tcl), and their driver (cells.tcl); the saturation margins of an operating point (saturation.tcl) |
| study/ | the crossings study's driver and its configuration, run by `make crossings` outside CI, the configurations of the warm start's characterisation (warm_amp.toml and warm_bias.toml, run by `make warm-table`), and the rejection trim study (cmtrim.tcl and its bench cmtrim.sp) |
| sizing/ | gm/id sweeps and their table, the amplifier's sizing and the copy of its simulated figures |
| signoff/ | configurations, locked limits, pending list |
| tests/ | tcltest files, tests/cases (own inputs), tests/faults (planted bugs) |
| docs/ | sizing report, review table, datasheet with its plots, layout pictures |
| lef/ | committed LEFs of kc_amp and kc_front |
| tools/ | the datasheet's generator, kc_front's benches written from kc_amp's (frontdeck.tcl), the warm decks, their tables' fit and the check of the sign-off's run logs (warm.tcl), the figures of merit of the papers, the sign-off's time table (runtime.tcl), the side-by-side comparison of two runs' row values (agree.tcl), and the primitives' analytic mismatch (pelgrom.tcl) and their mismatch datasheet (mismatch.tcl) |
| xschem/ | symbol of kc_amp, its testbench and the rc file that finds their symbols |
| va/ | behavioural model of kc_amp and the script that writes its parameters |
