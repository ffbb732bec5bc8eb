# The drawn CCO pair (cco2): `make core` draws it with Magic's sky130 device generators
# (layout/cco2.tcl), runs Magic's DRC (full rules, zero errors), netgen LVS against the xschem
# netlist (less its estimated wire loads Cw_*, which the drawing replaces), extracts it with
# capacitance only, and reruns the cco bench on the extracted netlist at tt.
# `make all` draws it too, so that signoff/cco2.toml finds its layout and schematic.
.PHONY: core core-draw core-drc core-lvs core-pex core-bench core-png
CORE     := build/core
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

all: core-draw
core: core-drc core-lvs core-pex core-bench

core-draw: $(CORE)/cco2.mag $(CORE)/cco2_sch.spice

$(CORE)/cco2.mag: layout/cco2.tcl
	@rm -rf $(CORE) && mkdir -p $(CORE)
	CORE_DIR=$(CORE) $(MAGIC) layout/cco2.tcl > $(CORE)/draw.log 2>&1
	@grep -q 'cco2 drawn in' $(CORE)/draw.log || { echo "layout/cco2.tcl failed (see $(CORE)/draw.log)"; exit 1; }

# LVS reference: the schematic's netlist without the Cw_ wire-load estimates (taps and stage nodes)
$(CORE)/cco2_sch.spice: build/xschem/cco2.spice
	@mkdir -p $(CORE)
	grep -v '^Cw_' $< > $@

core-drc: $(CORE)/cco2.mag
	CORE_DIR=$(CORE) $(MAGIC) layout/drc.tcl > $(CORE)/drc.log 2>&1
	@grep '^drc_errors = ' $(CORE)/drc.log || { echo "DRC did not run (see $(CORE)/drc.log)"; exit 1; }
	@grep -q '^drc_errors = 0$$' $(CORE)/drc.log || { grep '^DRC' $(CORE)/drc.log; exit 1; }

# netgen drops the dummies (every terminal on one net) with 'ignore shorted'
core-lvs: $(CORE)/cco2.mag $(CORE)/cco2_sch.spice
	CORE_DIR=$(CORE) CORE_MODE=lvs $(MAGIC) layout/extract.tcl > $(CORE)/ext_lvs.log 2>&1
	cd $(CORE) && netgen -batch lvs "cco2_lvs.spice cco2" "cco2_sch.spice cco2" \
	  $(CURDIR)/layout/lvs_setup.tcl lvs.out > lvs.log 2>&1
	@grep -q 'Final result: Circuits match uniquely' $(CORE)/lvs.out \
	  && echo "lvs: circuits match uniquely ($(CORE)/lvs.out)" \
	  || { grep -A3 'Final result' $(CORE)/lvs.out; echo "LVS failed (see $(CORE)/lvs.out)"; exit 1; }

core-pex: $(CORE)/cco2.mag
	CORE_DIR=$(CORE) CORE_MODE=pex $(MAGIC) layout/extract.tcl > $(CORE)/ext_pex.log 2>&1
	@test -s $(CORE)/cco2_pex.spice || { echo "extraction failed (see $(CORE)/ext_pex.log)"; exit 1; }
	@echo "pex: $(CORE)/cco2_pex.spice, $$(grep -c '^C' $(CORE)/cco2_pex.spice) capacitors"

# the cco bench on the extracted pair (signoff extracts the layout that signoff/cco2.toml names)
core-bench: core-pex
	signoff sim signoff/cco2.toml cco --corner tt --out $(CORE)/bench

# the layout's picture for the datasheet (doc/cco2_layout.png)
core-png: $(CORE)/cco2.mag
	$(PY) layout/png.py $(CORE)/cco2.gds doc/cco2_layout.png
