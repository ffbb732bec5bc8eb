* cost: what a nanosecond of the whole modulator costs ngspice (design review DR-29; the
* architecture's "Simulation" budget: at most 0.40 s per simulated ns at tt on one core).
* The ramp bench's start: the operating point with the supply up and reset held, reset released
* at rising edge 2, then 16 clocks at -90% FS; the validated settings of the whole-circuit benches
* (default tolerances, 0.2 ns maximum step, bypass=0, KLU). `rusage all` prints the counts that
* scripts/cost_post.py turns into seconds per simulated us, time points a ns and iterations a
* point; `listing expand` prints the flattened deck, whose MOSFETs the post counts.
* `make cost` runs it at tt alone.
.include spice/thinring_dsm.spice
.include benches/fixture.spice
.param tsup = 50n
.param vdd0 = {vdd}
.param tclk0 = 20n
.param trst = {tclk0 + 1.75*tper}
.param tstop = {tclk0 + 18*tper}
.param vcm = 0.9
.param vfs = 0.6364
Vinp inp_src 0 {vcm-0.45*vfs}
Vinn inn_src 0 {vcm+0.45*vfs}
Rinp inp_src INP 1k
Rinn inn_src INN 1k
.option klu bypass=0
.save v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
.tran 0.5n {tstop} 0 0.2n
.control
listing expand
run
linearize
wrdata cost.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
rusage all
.endc
