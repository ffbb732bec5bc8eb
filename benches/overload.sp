* thinring_dsm overload bench (DR-9): reset, 32 clocks at zero, +150% FS for 64 clocks, then +50% FS
* Sample n is taken at rising CLK edge tclk0 + (32 + n)·tper (2 us of reset); reset
* is released at sample 0, the input steps to +150% FS at sample 32 and down to +50% FS at sample 96.
* scripts/overload_post.py reads overload.txt: the 8-cycle average error 24 clocks after the overload
* ends (sample 120) and whether the code folded back while the input was positive.
* A long whole-circuit run (about an hour): `make overload C=corner`, not in CI.
.include spice/thinring_dsm.spice
.include benches/fixture.spice
.param tsup = 200n
.param vdd0 = 0
.param tclk0 = 20n
.param trst = {tclk0 + 31.75*tper}
.param tover = {tclk0 + 64*tper}
.param tback = {tclk0 + 128*tper}
.param tstop = {tclk0 + 155*tper}
.param vcm = 0.9
.param vfs = 0.6364
* Input: zero, +150% FS at sample 32's edge, +50% FS at sample 96's edge (1 ns edges), 1 kOhm per side.
Vinp inp_src 0 PWL(0 {vcm} {tover} {vcm} {tover+1n} {vcm+0.75*vfs} {tback} {vcm+0.75*vfs} {tback+1n} {vcm+0.25*vfs})
Vinn inn_src 0 PWL(0 {vcm} {tover} {vcm} {tover+1n} {vcm-0.75*vfs} {tback} {vcm-0.75*vfs} {tback+1n} {vcm-0.25*vfs})
Rinp inp_src INP 1k
Rinn inn_src INN 1k
* Simulator settings: default tolerances with a 0.2 ns maximum step (the settings comparison's
* reference, DR-14 and DR-22), KLU, no device bypass (bypass=1 let a count flop ignore its clock).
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
wrdata overload.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) i(Vvdd) i(Vvref) c1a c1b
rusage time
.endc
