# Detector logic: rtl/dsm_logic.sv -> Yosys (sky130_fd_sc_hd, tt Liberty) -> SPICE of kit cells.
#   make logic        builds build/logic/dsm_logic.spice and prints its cell count
#   make test-logic   runs the self-checking Icarus bench (tests/logic/) on the RTL
LOGIC_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KITSP  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_KITV   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_OUT    := build/logic
LOGIC_WORK   := build/logic_work

.PHONY: logic test-logic
logic: $(LOGIC_OUT)/dsm_logic.spice $(LOGIC_OUT)/tap_loads.spice

$(LOGIC_OUT)/dsm_logic.spice: rtl/dsm_logic.sv scripts/synth_logic.tcl scripts/netlist_logic.py
	@mkdir -p $(LOGIC_OUT)
	@command -v yosys >/dev/null || { echo "logic: yosys not found"; exit 1; }
	LIB=$(LOGIC_LIB) OUT=$(LOGIC_OUT) TMPDIR=/tmp yosys -q -l $(LOGIC_OUT)/yosys.log \
	  -c scripts/synth_logic.tcl
	$(PY) scripts/netlist_logic.py $(LOGIC_OUT)/dsm_logic.json $(LOGIC_KITSP) $@.tmp
	mv $@.tmp $@

# The mapped logic's cells on cco2's taps, for the cco and freq benches (DR-35).
$(LOGIC_OUT)/tap_loads.spice: $(LOGIC_OUT)/dsm_logic.spice scripts/tap_loads.py spice/thinring_dsm.spice
	$(PY) scripts/tap_loads.py $< $(LOGIC_KITSP) spice/thinring_dsm.spice $@.tmp
	mv $@.tmp $@

# Kit cell models for Icarus: the kit's functional models (flops with 0.3 ns clock-to-Q), except
# the delay cells (dlygate4sd*, dlymetal6s*, clkdlybuf4s50_1), whose behavioural models with
# their tt delays are in tests/logic/.
$(LOGIC_WORK)/kit_cells.v: $(LOGIC_KITV)/sky130_fd_sc_hd.v mk/logic.mk
	@mkdir -p $(LOGIC_WORK)
	sed -E 's/^module sky130_fd_sc_hd__(dlygate4sd[123]_1|dlymetal6s[246]s_1|clkdlybuf4s50_1) /module kit_unused_\1 /' $< > $@

test-logic: $(LOGIC_WORK)/kit_cells.v
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || \
	  { echo "test-logic: Icarus Verilog (iverilog, vvp) not found"; echo "0 passed, 1 failed"; exit 1; }
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.3 -o $(LOGIC_WORK)/tb_logic.vvp \
	  -s tb_dsm_logic tests/logic/tb_dsm_logic.sv tests/logic/delay_cells.v rtl/dsm_logic.sv \
	  $(LOGIC_KITV)/primitives.v $(LOGIC_WORK)/kit_cells.v
	cd $(LOGIC_WORK) && vvp -n tb_logic.vvp | grep -v '\$$finish called' > tb_logic.log; \
	  rc=$$?; grep -v '^[0-9]* passed, [0-9]* failed$$' tb_logic.log; \
	  line=$$(grep -E '^[0-9]+ passed, [0-9]+ failed$$' tb_logic.log | tail -n 1); \
	  if [ -z "$$line" ]; then echo "test-logic: the bench printed no result"; line="0 passed, 1 failed"; fi; \
	  echo "$$line"; case "$$line" in *" 0 failed") exit 0;; *) exit 1;; esac
