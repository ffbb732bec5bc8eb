* thinring_dsm step bench: supply ramp, reset, 32 clocks at zero input, then 0 to +90% FS
* Sample n is taken at rising CLK edge tclk0 + (16 + n)·tper: 1 us of reset from power-up (the
* bias's start-up boost brings VBP and VBN to their levels within about 0.8 us and the summing
* nodes as close to VCMX as 2 us did without it); reset is released at sample 0 and the input steps
* at sample 32. scripts/step_post.py reads step.txt and prints the figures.
.include spice/thinring_dsm.spice
.include benches/fixture.spice
.param tsup = 200n
.param vdd0 = 0
.param tclk0 = 20n
.param trst = {tclk0 + 15.75*tper}
.param tstep = {tclk0 + 48*tper}
.param tstop = {tclk0 + 75*tper}
.param vcm = 0.9
.param vfs = 0.6364
* Input: zero, then +90% FS with a 1 ns edge at sample 32's clock edge, through 1 kOhm per side.
Vinp inp_src 0 PWL(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm+0.45*vfs})
Vinn inn_src 0 PWL(0 {vcm} {tstep} {vcm} {tstep+1n} {vcm-0.45*vfs})
Rinp inp_src INP 1k
Rinn inn_src INN 1k
* Simulator settings: default tolerances with a 0.2 ns maximum step (the reference of the settings
* comparison, DR-14 and DR-22) and KLU, no device bypass (bypass=0; with bypass=1 a
* count flop ignored its clock on the epd bench at ff_1v89_125). A 1 ns step lost or invented
* detector pulses here:
* the step at tt read 14.6% FS with a fold error at clock 2 after the step, where 0.2 ns reads
* 1.14% FS (zero-input and step decks at tt, doc/failures.md); 0.2 ns costs about 1.1 to 1.3
* times the 1 ns run's wall time on the whole circuit, since the rings' edges set the step.
.option klu bypass=0
* cco1's tap 0 of both rings (DR-33: its phase difference and slips from their edges); the
* bracketed net names are saved bare and read with v("...") after linearize.
.save v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(Vvdd) i(Vvref) xdut.xcco1.ta[0] xdut.xcco1.tb[0]
.tran 0.5n {tstop} 0 0.2n
.control
run
linearize
let c1a = v("xdut.xcco1.ta[0]")
let c1b = v("xdut.xcco1.tb[0]")
wrdata step.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(Vvdd) i(Vvref) c1a c1b
rusage time
.endc
