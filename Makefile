MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell echo 'source cells/prims.tcl; puts [dict keys $$cells]' | tclsh)
MATCHED := $(filter kc_pair_% kc_ppair_% kc_mirror_%,$(CELLS))
ARRAYS := $(filter kc_rarray_% kc_carray_%,$(CELLS))
RINGS := $(filter kc_ring_%,$(CELLS))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SOURCES := cells/prims.tcl cells/build.tcl $(wildcard lib/*.tcl)

.PHONY: all check check-rings check-centroid check-protection check-cuts signoff test clean

all: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $(SOURCES)
	@mkdir -p build/log
	KUTRO_CELL=$* $(MAGIC) cells/build.tcl > build/log/$*.txt 2>&1 || (cat build/log/$*.txt; exit 1)

check: all
	tclsh tests/all.tcl

check-rings: all
	tclsh checks/cells.tcl wiring $(RINGS)

check-centroid: all
	tclsh checks/cells.tcl centroid $(MATCHED) $(ARRAYS)

check-protection: all
	tclsh checks/cells.tcl protection $(MATCHED)

check-cuts: all
	tclsh checks/cells.tcl cuts $(CELLS)

signoff: all
	@for config in $(CONFIGS); do \
	    start=$$(date +%s); signoff run $$config; rc=$$?; \
	    echo "signoff time $$config: $$(( $$(date +%s) - start )) s"; \
	    [ $$rc -eq 0 ] || exit $$rc; \
	done

test: check check-rings check-centroid check-protection check-cuts signoff

clean:
	rm -rf build
