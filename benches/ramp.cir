* Ramp bench body (run by scripts/ramp_bench.py after the corner's header, the cells, the top and
* benches/fixture.spice):
* the operating point with the supply up and reset held (the rows measure nothing before the
* release, so the bench does not simulate the power-up: the step bench's start-up row does), reset
* released at rising edge 2, 32 clocks at -90% FS after its release, then -90% to +90% FS in 128
* clocks, then 6 clocks held. Sample n is taken at rising CLK edge tclk0 + (2 + n)·tper; reset is
* released at sample 0.
.param tsup = 50n
.param vdd0 = {vdd}
.param tclk0 = 20n
.param trst = {tclk0 + 1.75*tper}
.param t32 = {tclk0 + 34*tper}
.param t160 = {tclk0 + 162*tper}
.param tstop = {tclk0 + 168*tper}
.param vcm = 0.9
.param vfs = 0.6364
.param rsrc = 1k
* Input: common mode 0.9 V, differential -0.9 FS then the ramp, through 1 kOhm per side.
Vinp inp_src 0 PWL(0 {vcm-0.45*vfs} {t32} {vcm-0.45*vfs} {t160} {vcm+0.45*vfs})
Vinn inn_src 0 PWL(0 {vcm+0.45*vfs} {t32} {vcm+0.45*vfs} {t160} {vcm-0.45*vfs})
Rinp inp_src INP {rsrc}
Rinn inn_src INN {rsrc}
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
wrdata ramp.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(Vvdd) i(Vvref) c1a c1b
.endc
