# thinring_dsm: build, benches and tests.  `make typ` is the main job; `make test` runs the tests.
# Everything is built from source into build/; nothing generated is committed.
SHELL     := bash
PDK_ROOT  ?= /opt/pdk
PY        ?= python3
export TMPDIR ?= /tmp
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
# Leaf cells, one xschem schematic each; the levels above them are hand-written SPICE in spice/.
CELLS     := bias chop_in cnet dacdrv gm cco1 pwmdac cco2
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
C         ?= tt

.PHONY: all netlists typ corner mc test clean
all: netlists logic

netlists: $(NETLISTS)

# xschem writes each leaf cell as a .subckt (top_is_subckt) with the kit's symbols and junction areas.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/xschem/$*.log)"; exit 1; }

include $(sort $(wildcard mk/*.mk))

clean:
	rm -rf build spec
