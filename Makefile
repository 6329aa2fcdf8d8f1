MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell echo 'source cells/prims.tcl; puts [dict keys $$cells]' | tclsh)
MATCHED := $(filter kc_pair_% kc_ppair_% kc_mirror_%,$(CELLS))
ARRAYS := $(filter kc_rarray_% kc_carray_%,$(CELLS))
RESISTORS := $(filter kc_rarray_%,$(CELLS))
RINGS := $(filter kc_ring_%,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := cells/prims.tcl cells/build.tcl $(wildcard lib/*.tcl)
# the amplifier is built with the offset trim option (architecture, Second release,
# Offset trim options), which sizing/kc_amp.tcl leaves off by default
AMP_OPTIONS := -set "offset_trim 1"
# every bench but kc_bias's start-up bench starts its operating point warm, from the
# tables of make warm-table (tools/warm.tcl)
WARM_TABLES := benches/warm/kc_amp_core.txt benches/warm/kc_bias.txt
WARM_DECKS := $(patsubst %,build/decks/warm/%.sp,op aux stb thd cmrr offset threein slew psrr noise va trimdac trimcm trim iref iout gm \
	front_op front_thd front_stb front_aux front_slew)
SIZING := sizing/kc_amp.tcl sizing/table.tcl sizing/devices.tbl sizing/kc_amp-simulated.txt sizing/kc_amp-outlines.txt

# every goal but these runs Magic or ngspice on the kit, so a missing kit stops
# make here, in one line, rather than once per cell
KIT_FREE := clean sizing check-report check-coupling
ifneq ($(filter-out $(KIT_FREE),$(or $(MAKECMDGOALS),all)),)
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc),)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2 (with libs.tech/magic/ihp-sg13g2.magicrc); it is '$(PDK_ROOT)')
endif
endif

# the amplifier's and the bias reference's groups are named in their sizing
# dictionaries, which make builds first
-include build/sizing/kc_amp.mk
-include build/sizing/kc_bias.mk

.PHONY: all sizing bias-sizing sweep lef picture figures crossings warm-table check check-rings check-centroid check-protection check-cuts check-outlines check-coupling check-report datasheet check-datasheet signoff test clean

all: $(CELLS:%=build/gds/%.gds) build/spice/kc_amp.spice build/gds/kc_amp_rnet.gds build/gds/kc_amp_core.gds build/gds/kc_amp.gds \
	build/lef/kc_amp.lef build/lef/kc_front.lef build/va/kc_amp.osdi build/va/kc_amp.model build/xschem/kc_amp_tb.spice build/spice/kc_bias.spice \
	build/decks/op.sp build/decks/offset.sp build/gds/kc_bias.gds \
	build/spice/kc_front.spice build/gds/kc_front.gds $(patsubst %,build/decks/front_%.sp,op thd stb aux slew) $(WARM_DECKS)

sizing: build/sizing/kc_amp.dict

build/sizing/kc_amp.dict build/sizing/kc_amp.mk &: $(SIZING)
	tclsh sizing/kc_amp.tcl $(AMP_OPTIONS)

sweep:
	tclsh sizing/sweep.tcl

# the bias reference's sizing and its schematic study on the kit's models
bias-sizing: build/sizing/kc_bias.dict

# Magic plots in colour only on a display, so it runs under a virtual one. Xvfb names
# its display on a pipe once it is ready (-displayfd), which xvfb-run does not wait
# for reliably: its signal can come before it waits, and then it waits for ever
picture: build/gds/kc_amp_core.gds build/gds/kc_amp.gds build/gds/kc_front.gds
	@mkdir -p build/log build/picture
	@rm -f build/picture/display && mkfifo build/picture/display
	@Xvfb -displayfd 3 -screen 0 640x480x8 -nolisten tcp 3>build/picture/display > build/log/xvfb.txt 2>&1 & server=$$!; \
	    read display < build/picture/display; rm -f build/picture/display; \
	    if [ -z "$$display" ]; then cat build/log/xvfb.txt; echo "picture: Xvfb named no display"; exit 1; fi; \
	    DISPLAY=:$$display $(subst -dnull,-d XR,$(MAGIC)) cells/picture.tcl < /dev/null > build/log/picture.txt 2>&1; rc=$$?; \
	    kill $$server; [ $$rc -eq 0 ] || { cat build/log/picture.txt; exit 1; }
	pnmtopng build/picture/kc_amp_core.pnm > docs/kc_amp_core.png
	pnmtopng build/picture/kc_amp.pnm > docs/kc_amp.png
	pnmtopng build/picture/kc_front.pnm > docs/kc_front.png

# the bias reference's sizing, which also runs its schematic study on the kit's models
build/sizing/kc_bias.dict build/sizing/kc_bias.mk &: sizing/kc_bias.tcl sizing/table.tcl sizing/devices.tbl
	tclsh sizing/kc_bias.tcl

build/gds/kc_bias_%.gds: $(SOURCES) build/sizing/kc_bias.dict
	@mkdir -p build/log
	KUTRO_CELL=kc_bias_$* $(MAGIC) cells/build.tcl > build/log/kc_bias_$*.txt 2>&1 || (cat build/log/kc_bias_$*.txt; exit 1)

build/spice/kc_bias.spice: cells/bias.tcl lib/bias.tcl $(BIAS_CELLS:%=build/gds/%.gds)
	tclsh cells/bias.tcl

# the block stacks its group cells, and keeps the schematic's writer's netlist
build/gds/kc_bias.gds: $(SOURCES) $(BIAS_CELLS:%=build/gds/%.gds) build/spice/kc_bias.spice
	@mkdir -p build/log
	KUTRO_CELL=kc_bias $(MAGIC) cells/build.tcl > build/log/kc_bias.txt 2>&1 || (cat build/log/kc_bias.txt; exit 1)

# the second release's top cell: its schematic from the two blocks' schematics, and
# its layout placing the two blocks
build/spice/kc_front.spice: cells/front.tcl lib/front.tcl build/spice/kc_amp.spice build/spice/kc_bias.spice
	tclsh cells/front.tcl

build/gds/kc_front.gds: $(SOURCES) build/gds/kc_amp.gds build/gds/kc_bias.gds build/spice/kc_front.spice
	@mkdir -p build/log
	KUTRO_CELL=kc_front $(MAGIC) cells/build.tcl > build/log/kc_front.txt 2>&1 || (cat build/log/kc_front.txt; exit 1)

build/gds/kc_amp_%.gds: $(SOURCES) build/sizing/kc_amp.dict
	@mkdir -p build/log
	KUTRO_CELL=kc_amp_$* $(MAGIC) cells/build.tcl > build/log/kc_amp_$*.txt 2>&1 || (cat build/log/kc_amp_$*.txt; exit 1)

build/spice/kc_amp.spice: cells/amp.tcl lib/amp.tcl $(AMP_CELLS:%=build/gds/%.gds)
	tclsh cells/amp.tcl

build/gds/kc_amp_rnet.gds: $(SOURCES) build/gds/kc_amp_rfeedback.gds build/gds/kc_amp_rsense.gds
	@mkdir -p build/log
	KUTRO_CELL=kc_amp_rnet $(MAGIC) cells/build.tcl > build/log/kc_amp_rnet.txt 2>&1 || (cat build/log/kc_amp_rnet.txt; exit 1)

# the core places every group cell, so a change of any of them draws it again
build/gds/kc_amp_core.gds: $(SOURCES) $(AMP_CELLS:%=build/gds/%.gds)
	@mkdir -p build/log
	KUTRO_CELL=kc_amp_core $(MAGIC) cells/build.tcl > build/log/kc_amp_core.txt 2>&1 || (cat build/log/kc_amp_core.txt; exit 1)

# the top cell places the core and the network, and keeps the schematic's writer's netlist
build/gds/kc_amp.gds: $(SOURCES) build/gds/kc_amp_core.gds build/gds/kc_amp_rnet.gds build/spice/kc_amp.spice
	@mkdir -p build/log
	KUTRO_CELL=kc_amp $(MAGIC) cells/build.tcl > build/log/kc_amp.txt 2>&1 || (cat build/log/kc_amp.txt; exit 1)

# the top cells' LEFs; make lef copies them to lef/, which the sign-off compares with them
build/lef/kc_amp.lef build/lef/kc_front.lef &: cells/lef.tcl cells/load.tcl build/gds/kc_amp.gds build/gds/kc_front.gds
	@mkdir -p build/log
	$(MAGIC) cells/lef.tcl > build/log/lef.txt 2>&1 || (cat build/log/lef.txt; exit 1)
	@for lef in build/lef/kc_amp.lef build/lef/kc_front.lef; do \
	    test -s $$lef || { cat build/log/lef.txt; echo "lef: Magic wrote no $$lef"; exit 1; }; \
	done

lef: build/lef/kc_amp.lef build/lef/kc_front.lef
	@mkdir -p lef
	cp build/lef/kc_amp.lef lef/kc_amp.lef
	cp build/lef/kc_front.lef lef/kc_front.lef

# the behavioural model: its code compiled by OpenVAF, and its parameters from the
# sizing dictionary and the last sign-off run's figures
build/va/kc_amp.osdi: va/kc_amp.va
	@mkdir -p build/va build/log
	openvaf va/kc_amp.va -o $@ > build/log/openvaf.txt 2>&1 || (cat build/log/openvaf.txt; exit 1)

build/va/kc_amp.model: va/model.tcl sizing/table.tcl lib/amp.tcl build/sizing/kc_amp.dict sizing/kc_amp-simulated.txt
	tclsh va/model.tcl

# the testbench netlisted by xschem in batch; it stops without a .xschem folder in
# HOME, so one is made, and keeps its undo buffer in memory
build/xschem/kc_amp_tb.spice: xschem/kc_amp_tb.sch xschem/kc_amp.sym xschem/xschemrc
	@mkdir -p build/xschem build/log $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N kc_amp_tb.spice xschem/kc_amp_tb.sch > build/log/xschem.txt 2>&1 \
	    || (cat build/log/xschem.txt; exit 1)
	@grep -q '^xdut ' $@ || { cat build/log/xschem.txt; echo "xschem: $@ holds no instance xdut"; exit 1; }

# kc_front's benches from kc_amp's: op and thd on the whole cell, stb, aux and slew
# on the core fed by the reference (tools/frontdeck.tcl)
build/decks/front_op.sp build/decks/front_thd.sp: build/decks/front_%.sp: benches/%.sp tools/frontdeck.tcl
	tclsh tools/frontdeck.tcl whole $< $@

build/decks/front_stb.sp build/decks/front_slew.sp: build/decks/front_%.sp: benches/%.sp tools/frontdeck.tcl
	tclsh tools/frontdeck.tcl core $< $@

# aux without its common-mode step, which kc_amp's own aux bench reads
build/decks/front_aux.sp: benches/aux.sp tools/frontdeck.tcl
	tclsh tools/frontdeck.tcl loops $< $@

# the warm decks: each bench, and each of kc_front's, with its nodesets. kc_amp's aux
# keeps gmin stepping, from which its balance loop's margin reads as at a tight
# reltol, and its transient keeps the default; the benches whose figures are
# operating points, and kc_front's aux, which has no transient, stop Newton at
# reltol 1e-5, where at 1e-3 one sample's output common mode stood 0.1 mV off and
# at 1e-4 one margin of kc_front's aux 0.1 deg off
WARM_GMIN := aux
WARM_TIGHT := op offset cmrr psrr trim trimdac trimcm iref iout gm front_op front_aux
warm_options = $(if $(filter $(WARM_GMIN),$(1)),-gmin) $(if $(filter $(WARM_TIGHT),$(1)),-reltol 1e-5)

build/decks/warm/%.sp: benches/%.sp tools/warm.tcl $(WARM_TABLES) build/spice/kc_front.spice
	tclsh tools/warm.tcl deck $(call warm_options,$*) $< $@ build/spice/kc_front.spice $(WARM_TABLES)

build/decks/warm/front_%.sp: build/decks/front_%.sp tools/warm.tcl $(WARM_TABLES) build/spice/kc_front.spice
	tclsh tools/warm.tcl deck $(call warm_options,front_$*) $< $@ build/spice/kc_front.spice $(WARM_TABLES)

# the warm start's tables, outside CI: the op bench's nets of the core and the iout
# bench's nets of the reference on the extraction at nine corners and three supplies,
# fitted by tools/warm.tcl; the nets decks start warm from the committed tables
WARM_CORNERS := tt_27,ss_0,ss_100,ff_0,ff_100,sf_0,sf_100,fs_0,fs_100
warm-table: all
	@mkdir -p build/warm
	tclsh tools/warm.tcl netsdeck benches/op.sp build/warm/nets_amp_cold.sp build/spice/kc_front.spice kc_amp_core benches/warm/kc_amp_core.txt
	tclsh tools/warm.tcl deck -reltol 1e-5 build/warm/nets_amp_cold.sp build/warm/nets_amp.sp build/spice/kc_front.spice $(WARM_TABLES)
	tclsh tools/warm.tcl netsdeck benches/iout.sp build/warm/nets_bias_cold.sp build/spice/kc_front.spice kc_bias benches/warm/kc_bias.txt
	tclsh tools/warm.tcl deck -reltol 1e-5 build/warm/nets_bias_cold.sp build/warm/nets_bias.sp build/spice/kc_front.spice $(WARM_TABLES)
	rm -rf build/warm/amp build/warm/bias
	signoff sim study/warm_amp.toml nets --corner $(WARM_CORNERS) --at vdd=1.35,1.5,1.65 --samples 0 -j $$(nproc) --out build/warm/amp > build/warm/amp.txt 2>&1 \
	    || { cat build/warm/amp.txt; exit 1; }
	signoff sim study/warm_bias.toml nets --corner $(WARM_CORNERS) --at vdd=1.35,1.5,1.65 --samples 0 -j $$(nproc) --out build/warm/bias > build/warm/bias.txt 2>&1 \
	    || { cat build/warm/bias.txt; exit 1; }
	tclsh tools/warm.tcl fit build/warm/amp/spec/nets kc_amp_core benches/warm/kc_amp_core.txt
	tclsh tools/warm.tcl fit build/warm/bias/spec/nets kc_bias benches/warm/kc_bias.txt

# a bench on the sparse solver: klu taken out of its .option line, and a DC sweep
# of two points (the offset bench's sweep=1) made two operating points
build/decks/%.sp: benches/%.sp
	@mkdir -p build/decks
	sed -E -e '/^\.option/ s/ ?klu//' -e 's/^\.param sweep=1$$/.param sweep=0/' $< > $@
	@! grep -q '^\.option.*klu' $@ || { echo "decks: klu is still in $@"; exit 1; }
	@! grep -q '^\.param sweep=1' $@ || { echo "decks: the sweep is still in $@"; exit 1; }

build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	KUTRO_CELL=$* $(MAGIC) cells/build.tcl > build/log/$*.txt 2>&1 || (cat build/log/$*.txt; exit 1)

check: all
	tclsh tests/all.tcl

check-rings: all
	tclsh checks/cells.tcl wiring $(RINGS)

check-centroid: all
	tclsh checks/cells.tcl centroid $(MATCHED) $(ARRAYS) $(AMP_MATCHED) $(AMP_ARRAYS) $(BIAS_MATCHED) $(BIAS_RESISTORS)

check-protection: all
	tclsh checks/cells.tcl protection $(MATCHED) $(RESISTORS) $(AMP_MATCHED) $(AMP_RESISTORS) kc_amp_core $(BIAS_MATCHED) $(BIAS_RESISTORS)

check-cuts: all
	tclsh checks/cells.tcl cuts $(CELLS) $(AMP_CELLS) kc_amp_core kc_amp_rnet kc_amp $(BIAS_CELLS) kc_bias kc_front

# the group cells' outlines as built, and the floorplan's checks on them
check-outlines: all
	tclsh sizing/outlines.tcl build/sizing/kc_amp-outlines.txt

signoff: all
	@mkdir -p build/log
	@for config in $(CONFIGS); do \
	    { echo "commit $$(git describe --always --dirty 2>/dev/null || echo unknown)"; echo "date $$(date -u +%F)"; } > build/log/$$(basename $$config .toml).run; \
	    start=$$(date +%s); /usr/bin/time -f '%U %S' -o build/log/signoff-cpu.txt signoff run $$config; rc=$$?; \
	    cpu=$$(tail -n 1 build/log/signoff-cpu.txt | awk '{printf "%d", $$1 + $$2}'); \
	    echo "signoff time $$config: $$(( $$(date +%s) - start )) s wall, $${cpu:-no} s CPU"; \
	    [ $$rc -eq 0 ] || exit $$rc; \
	    tclsh tools/runtime.tcl build/signoff/$$(basename $$config .toml) $$cpu || exit 1; \
	    tclsh tools/warm.tcl check $$(basename $$config .toml) || exit 1; \
	done

# every bench that a row reads, on the schematic at tt_27, for the sizing report and
# the datasheet, the reference's current into the amplifier at three corners, the
# nominal offset of the extraction, which the sign-off run's samples leave out, and
# op and offset on the rc extraction, on the sparse solver and side by side
figures: all
	@mkdir -p build/log
	@for bench in op aux stb thd cmrr offset threein slew psrr noise rnet va; do \
	    signoff sim signoff/kc_amp.toml $$bench --schematic --corner tt_27 --samples 0 --out build/figures/schematic/$$bench > build/log/figures-$$bench.txt 2>&1 \
	        || { cat build/log/figures-$$bench.txt; echo "figures: the $$bench bench failed on the schematic"; exit 1; }; \
	done
	@signoff sim signoff/kc_front.toml iref --corner tt_27,ss_0,ff_100 --samples 0 -j 3 --out build/figures/front/iref > build/log/figures-iref.txt 2>&1 \
	    || { cat build/log/figures-iref.txt; echo "figures: the iref bench of kc_front failed on the extraction"; exit 1; }
	@signoff sim signoff/kc_amp.toml offset --corner tt_27 --samples 0 --out build/figures/extracted/offset > build/log/figures-offset-extracted.txt 2>&1 \
	    || { cat build/log/figures-offset-extracted.txt; echo "figures: the offset bench failed on the extraction"; exit 1; }
	@pids=""; for bench in op offset; do \
	    signoff sim signoff/kc_amp.toml $${bench}_sparse --corner tt_27 --samples 0 -D extraction=rc --out build/figures/rc/$$bench > build/log/figures-$$bench-rc.txt 2>&1 & \
	    pids="$$pids $$!"; \
	done; \
	failed=0; for pid in $$pids; do wait $$pid || failed=1; done; \
	for bench in op offset; do \
	    grep -q '^Not a sign-off' build/log/figures-$$bench-rc.txt && ! grep -q 'ngspice: Error' build/log/figures-$$bench-rc.txt \
	        || { cat build/log/figures-$$bench-rc.txt; echo "figures: the $$bench bench failed on the rc extraction"; exit 1; }; \
	done; [ $$failed -eq 0 ] || { echo "figures: a run on the rc extraction failed"; exit 1; }

# the crossings study, outside CI: the supply's ends and the mixed corners, with every
# group's saturation margin, into docs/crossings.md
crossings: all
	tclsh study/crossings.tcl

# the committed sizing report against one made from the sign-off run just done, the
# runs of make figures and the outlines of the last build
check-report: build/sizing/kc_amp.dict figures
	tclsh sizing/simulated.tcl build/signoff/kc_amp build/sizing/kc_amp-simulated.txt build/figures build/signoff/kc_front
	@test -f build/sizing/kc_amp-outlines.txt || { echo "report: no build/sizing/kc_amp-outlines.txt; run make check-outlines"; exit 1; }
	tclsh sizing/kc_amp.tcl $(AMP_OPTIONS) -simulated build/sizing/kc_amp-simulated.txt -outlines build/sizing/kc_amp-outlines.txt -dict build/sizing/check.dict -report build/sizing/kc_amp-sizing.md
	@cmp -s build/sizing/kc_amp-sizing.md docs/kc_amp-sizing.md && echo "report: docs/kc_amp-sizing.md matches the last sign-off run and build" \
	    || { diff docs/kc_amp-sizing.md build/sizing/kc_amp-sizing.md; echo "report: docs/kc_amp-sizing.md differs from the last sign-off run or build; run make sizing after make signoff and tclsh sizing/outlines.tcl"; exit 1; }

# capacitance between opposite nets of the core in the last sign-off run's extractions
check-coupling:
	tclsh checks/coupling.tcl build/signoff/kc_amp/netlists/kc_amp_core.spice "" build/signoff/kc_amp/netlists/kc_amp.spice xcore_

# the datasheet and its plots from the last sign-off run and the runs of make figures
datasheet: figures
	tclsh tools/datasheet.tcl
	tclsh tools/mismatch.tcl

check-datasheet: figures
	tclsh tools/datasheet.tcl -out build/datasheet/made -against docs
	tclsh tools/mismatch.tcl -out build/datasheet/made -against docs

test: check check-rings check-centroid check-protection check-cuts check-outlines signoff check-coupling check-report check-datasheet

clean:
	rm -rf build
