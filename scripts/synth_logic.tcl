# Synthesis of dsm_logic onto sky130_fd_sc_hd (tt Liberty), run by `make logic` as
# `yosys -c scripts/synth_logic.tcl` with LIB (the tt Liberty) and OUT (build/logic) set.
# Hand-instantiated kit cells (delay chain, matched DAC gates, adders, latch) are kept as they are.
yosys -import
set lib $::env(LIB)
set out $::env(OUT)
read_liberty -lib -overwrite $lib
read_verilog -sv rtl/dsm_logic.sv
hierarchy -check -top dsm_logic
synth -top dsm_logic -flatten
# Flops onto the kit's reset / set flops; no delay, clock-buffer or low-power cells in the
# random logic (delays are placed by hand, where the timing needs them).
dfflibmap -liberty $lib -dont_use *dly* -dont_use *lpflow* -dont_use *sdf* -dont_use *edf*
abc -liberty $lib -dont_use *dly* -dont_use *lpflow* -dont_use *probe* -dont_use *clkbuf* \
    -dont_use *clkinv* -dont_use *mux4* -dont_use *_16
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o $out/stat.txt stat -liberty $lib
write_json $out/dsm_logic.json
write_verilog -noattr $out/dsm_logic_syn.v
