* zero_in: a deck of the failing moment for the code's offset at zero input (design review DR-17).
* The step bench's start as it was (supply ramp, 2 us of reset, release at sample 0) at zero input for 28
* clocks, with the nodes that tell where the loop balances saved: the summing nodes VXP/VXN,
* the rings' input nodes O1P/O1N and O2P/O2N, CH and GUARD, the DAC's binary lines and one unary
* line, cco1's first tap and cco2's tap 0 of both rings. In steady state the loop nulls the
* demodulated summing-node voltage over the integrating halves (CLK high) unless a later stage
* carries an offset; the held-code deck (guard_gain) gives the static relation between code and
* that voltage. `make zero-in C=...` runs it; zero_in.txt holds the waveforms.
.include spice/thinring_dsm.spice
.include benches/fixture.spice
.param tsup = 200n
.param vdd0 = 0
.param tclk0 = 20n
.param trst = {tclk0 + 31.75*tper}
.param tstop = {tclk0 + 60*tper}
.param vcm = 0.9
Vinp inp_src 0 {vcm}
Vinn inn_src 0 {vcm}
Rinp inp_src INP 1k
Rinn inn_src INN 1k
* The step bench's validated settings (default tolerances, 0.2 ns maximum step, bypass=0).
.option klu bypass=0
.save v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)
+ v(xdut.VXP) v(xdut.VXN) v(xdut.O1P) v(xdut.O1N) v(xdut.O2P) v(xdut.O2N) v(xdut.CH)
+ v(xdut.GUARD) v(xdut.DP17) v(xdut.DP16) v(xdut.DP15) v(xdut.DP0) v(xdut.PD0) v(xdut.TA0)
+ v(xdut.TB0) v(xdut.AP) v(xdut.AN)
.tran 0.5n {tstop} 0 0.2n
.control
run
linearize
wrdata zero_in.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0) v(xdut.VXP) v(xdut.VXN) v(xdut.O1P) v(xdut.O1N) v(xdut.O2P) v(xdut.O2N) v(xdut.CH) v(xdut.GUARD) v(xdut.DP17) v(xdut.DP16) v(xdut.DP15) v(xdut.DP0) v(xdut.PD0) v(xdut.TA0) v(xdut.TB0) v(xdut.AP) v(xdut.AN)
rusage time
.endc
