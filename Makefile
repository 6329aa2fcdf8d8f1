MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell echo 'source cells/prims.tcl; puts [dict keys $$cells]' | tclsh)
PAIRS := $(filter kc_pair_%,$(CELLS))
RINGS := $(filter kc_ring_%,$(CELLS))
SOURCES := cells/prims.tcl cells/build.tcl $(wildcard lib/*.tcl)

.PHONY: all check check-rings check-centroid signoff test clean

all: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	KUTRO_CELL=$* $(MAGIC) cells/build.tcl > build/log/$*.txt 2>&1 || (cat build/log/$*.txt; exit 1)

check: all
	tclsh tests/all.tcl

check-rings: all
	tclsh checks/cells.tcl wiring $(RINGS)

check-centroid: all
	tclsh checks/cells.tcl centroid $(PAIRS)

signoff: all
	signoff run signoff/kc_prims.toml

test: check check-rings check-centroid signoff

clean:
	rm -rf build
