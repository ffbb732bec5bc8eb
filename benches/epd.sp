* epd: the extended-phase detector on transistors: cco2 and the mapped dsm_logic, no loop
* (design review DR-14, DR-15, DR-17, DR-19, DR-21). Five cases, each from its own reset release:
*   1 continuous  1.25 x |df|max, about +3 then -6 cycles of phase
*   2 gated       the same current only while CLK is high (as the guard gates it), about +3 and back
*   3 reversal    10.5 uA reversed at phase peaks graded about the +-0.5-cycle folds
*   4 dither      +-1 uA gated, the phase walking +-2 codes about the 63|64 fold (the zero-input case)
*   5 sweep       7.24 uA continuous: a fold every 1.06 clocks, 12 folds 3.9 ns apart against CLK
* A case starts at its release edge R (RST_N rises a quarter period before it, as the fixture
* releases it, after 2 clocks low); 2 clocks of zero difference let both rings start together,
* so the phase at release is zero (mid-scale) on the post's count of TA0 and TB0 edges.
* scripts/epd_post.py reads epd.txt and epd_clocks.txt and prints slips, late clocks and the
* narrowest clock pulses.
*
* |df|max: gm's O2 path bounded at its 12 uA tail and pwmdac's 5 uA (block contracts, "Loop"),
* 17 uA of difference, about 17 MHz at cco2's 0.99 MHz/uA (tt). The bench applies 1.25 x 17 =
* 21.25 uA at every corner: gm's bound and pwmdac's current are mirrors of the 5 uA IBIAS and move
* little with the corner, and cco2 at the corner turns them into its own MHz (the post prints the
* frequency difference it measured). The reversal case keeps 10.5 uA, the rate its graded peaks
* were set for.
.param tper = 62.5n
.param tclk0 = 20n
.param dimax = 21.25
.param direv = 10.5
* release edges, in clocks: case lengths 18, 22, 12, 20 and 17 clocks, 2 clocks of reset between
.param R1 = 3
.param R2 = 23
.param R3 = 47
.param R4 = 61
.param R5 = 83
.param tstop = {tclk0 + 100*tper}
* times of the release edges
.param t1 = {tclk0 + R1*tper}
.param t2 = {tclk0 + R2*tper}
.param t3 = {tclk0 + R3*tper}
.param t4 = {tclk0 + R4*tper}
.param t5 = {tclk0 + R5*tper}
.param tz = {2*tper}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vref}
* VBP: 1 uA into a diode-connected unit pfet (W=2 L=4), as the bias cell's unit gives it (cco bench).
Ibp vbp 0 1u
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
* CLK: 16 MHz, 0.5 ns edges, through 50 Ohm (the fixture's clock).
Vclk clk_src 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clk_src clk 50
* RST_N: low from the start, released a quarter period before each case's release edge with a
* 0.5 ns edge (the fixture's timing), pulled low again 3 clocks before the next release.
Vrst rst_src 0 PWL(0 0
+ {t1-tper/4} 0 {t1-tper/4+0.5n} {vdd} {t2-2.25*tper} {vdd} {t2-2.25*tper+0.5n} 0
+ {t2-tper/4} 0 {t2-tper/4+0.5n} {vdd} {t3-2.25*tper} {vdd} {t3-2.25*tper+0.5n} 0
+ {t3-tper/4} 0 {t3-tper/4+0.5n} {vdd} {t4-2.25*tper} {vdd} {t4-2.25*tper+0.5n} 0
+ {t4-tper/4} 0 {t4-tper/4+0.5n} {vdd} {t5-2.25*tper} {vdd} {t5-2.25*tper+0.5n} 0
+ {t5-tper/4} 0 {t5-tper/4+0.5n} {vdd})
Rrst rst_src rst_n 50

* Difference current I(O2P) - I(O2N), in uA as volts of vdi (bench control, not a circuit node).
* Rate planned at 1.04 MHz/uA: 10.9 MHz, 0.0109 cycle/ns (measured 9.80 MHz at tt: the phases
* below are 0.9 x the planned ones); each case starts tz after release.
* 1: +dimax for 145 ns (about +3 cycles at tt), -dimax for 290 ns (to about -3 cycles).
* 2: +dimax for 290 ns and -dimax for 290 ns, gated below (half the time integrates): about +3 cycles
*    and back (case 1 takes the count to its low end).
* 3: direv (10.5 uA), peaks at +0.42, -0.46, +0.50, -0.55, +0.60 cycle: holds h between 40 ns reversals with
*    h = (|peak| + |next peak|)/rate - 20 ns; each peak falls in the middle of its reversal, where
*    the current crosses zero. At a corner whose gain is 0.8 to 1.2 x tt's, one of the graded
*    peaks still lies within 0.05 cycle of a fold.
* 4: +-1 uA gated (about 1 code a clock at tt): +1 for 2 clocks, then -1 / +1 for 4 clocks each,
*    changed in the middle of CLK low (no difference flows then): -2 to +2 codes about 63|64.
* 5: +-7.24 uA continuous (7.5 MHz at tt): a fold every 1.0625 clocks, 3.9 ns later against CLK
*    each time; +1.5, -3, +1.5 cycles: 12 folds.
Vdi vdi 0 PWL(0 0
+ {t1+tz} 0 {t1+tz+5n} {dimax} {t1+tz+150n} {dimax} {t1+tz+160n} {-dimax} {t1+tz+450n} {-dimax} {t1+tz+455n} 0
+ {t2+tz} 0 {t2+tz+5n} {dimax} {t2+tz+295n} {dimax} {t2+tz+305n} {-dimax} {t2+tz+595n} {-dimax} {t2+tz+600n} 0
+ {t3+tz} 0 {t3+tz+5n} {direv} {t3+tz+31.0n} {direv} {t3+tz+71.0n} {-direv} {t3+tz+131.7n} {-direv}
+ {t3+tz+171.7n} {direv} {t3+tz+239.8n} {direv} {t3+tz+279.8n} {-direv} {t3+tz+356.1n} {-direv}
+ {t3+tz+396.1n} {direv} {t3+tz+481.6n} {direv} {t3+tz+501.6n} 0
+ {t4+tz+0.75*tper} 0 {t4+tz+0.75*tper+1n} 1 {t4+tz+2.75*tper} 1 {t4+tz+2.75*tper+1n} -1
+ {t4+tz+6.75*tper} -1 {t4+tz+6.75*tper+1n} 1 {t4+tz+10.75*tper} 1 {t4+tz+10.75*tper+1n} -1
+ {t4+tz+14.75*tper} -1 {t4+tz+14.75*tper+1n} 1 {t4+tz+16.75*tper} 1 {t4+tz+16.75*tper+1n} 0
+ {t5+tz} 0 {t5+tz+5n} 7.24 {t5+tz+204n} 7.24 {t5+tz+209n} -7.24 {t5+tz+607n} -7.24 {t5+tz+612n} 7.24
+ {t5+tz+811n} 7.24 {t5+tz+816n} 0)
* Gating on (1) in cases 2 and 4: the difference flows only while the logic's GUARDB is high
* (CLK high, out of reset), and gm's guard switches short O2P to O2N while CLK is low.
Vgen gen 0 PWL(0 0 {t2-1.5*tper} 0 {t2-1.5*tper+1n} 1 {t3-1.5*tper} 1 {t3-1.5*tper+1n} 0
+ {t4-1.5*tper} 0 {t4-1.5*tper+1n} 1 {t5-1.5*tper} 1 {t5-1.5*tper+1n} 0)
Bgate gate 0 V = 1 - v(gen)*(1 - v(guardb)/{vdd})

* What gm and pwmdac present at O2P and O2N (a .op and .ac of both cells at tt, O2P/O2N held at
* cco2's 0.743 V, VX at VCMX, PD = 00111): at zero difference gm sources no DC (its pair's 6 uA a
* side less its 6 uA sinks) and pwmdac 2.5 uA into each (half of its 5 uA); gm's output conductance
* 3.8 uS (pwmdac's 1 nS is left out), through 100 pF so that it draws no DC; 67 fF (gm's pair
* drains and demodulator) plus 2 fF (pwmdac's switches).
Bo2p 0 o2p I = 1e-6*(2.5 + 0.5*v(vdi)*v(gate))
Bo2n 0 o2n I = 1e-6*(2.5 - 0.5*v(vdi)*v(gate))
Rop o2p o2p_r 260k
Cop_dc o2p_r 0 100p
Ron o2n o2n_r 260k
Con_dc o2n_r 0 100p
Cop o2p 0 69f
Con o2n 0 69f
* gm's guard switches (its XMGN2, XMGP2), closed while GUARD is high in the gated cases only.
Bgn gg 0 V = v(gen)*v(guard)
Bgp ggb 0 V = {vdd} - v(gen)*v(guard)
XMGN2 o2p gg o2n vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMGP2 o2p ggb o2n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* cco2 with its own wire loads; the top level's 5 fF of wire per tap to the logic.
X1 o2p o2n rst rstb vbp
+ ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss cco2
Cw_ta0 ta0 0 5f
Cw_ta1 ta1 0 5f
Cw_ta2 ta2 0 5f
Cw_ta3 ta3 0 5f
Cw_ta4 ta4 0 5f
Cw_ta5 ta5 0 5f
Cw_ta6 ta6 0 5f
Cw_ta7 ta7 0 5f
Cw_ta8 ta8 0 5f
Cw_ta9 ta9 0 5f
Cw_ta10 ta10 0 5f
Cw_ta11 ta11 0 5f
Cw_ta12 ta12 0 5f
Cw_ta13 ta13 0 5f
Cw_ta14 ta14 0 5f
Cw_tb0 tb0 0 5f
Cw_tb1 tb1 0 5f
Cw_tb2 tb2 0 5f
Cw_tb3 tb3 0 5f
Cw_tb4 tb4 0 5f
Cw_tb5 tb5 0 5f
Cw_tb6 tb6 0 5f
Cw_tb7 tb7 0 5f
Cw_tb8 tb8 0 5f
Cw_tb9 tb9 0 5f
Cw_tb10 tb10 0 5f
Cw_tb11 tb11 0 5f
Cw_tb12 tb12 0 5f
Cw_tb13 tb13 0 5f
Cw_tb14 tb14 0 5f

* The detector logic (instance xdut: its nets are xdut.NET).
xdut ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 clk rst_n
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ch chb guard guardb rst rstb dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss dsm_logic

* DP/DN load: dacdrv's inverters on VREF (their outputs unloaded: no capacitor DAC here) and the
* top level's 10 fF of wire per line; CH, CHB, GUARD, GUARDB: 20 fF of wire and a few fF of gates.
xdac dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ bp17 bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+ bn17 bn16 bn15 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref vdd vss dacdrv
Cw_dp0 dp0 0 10f
Cw_dp1 dp1 0 10f
Cw_dp2 dp2 0 10f
Cw_dp3 dp3 0 10f
Cw_dp4 dp4 0 10f
Cw_dp5 dp5 0 10f
Cw_dp6 dp6 0 10f
Cw_dp7 dp7 0 10f
Cw_dp8 dp8 0 10f
Cw_dp9 dp9 0 10f
Cw_dp10 dp10 0 10f
Cw_dp11 dp11 0 10f
Cw_dp12 dp12 0 10f
Cw_dp13 dp13 0 10f
Cw_dp14 dp14 0 10f
Cw_dp15 dp15 0 10f
Cw_dp16 dp16 0 10f
Cw_dp17 dp17 0 10f
Cw_dn0 dn0 0 10f
Cw_dn1 dn1 0 10f
Cw_dn2 dn2 0 10f
Cw_dn3 dn3 0 10f
Cw_dn4 dn4 0 10f
Cw_dn5 dn5 0 10f
Cw_dn6 dn6 0 10f
Cw_dn7 dn7 0 10f
Cw_dn8 dn8 0 10f
Cw_dn9 dn9 0 10f
Cw_dn10 dn10 0 10f
Cw_dn11 dn11 0 10f
Cw_dn12 dn12 0 10f
Cw_dn13 dn13 0 10f
Cw_dn14 dn14 0 10f
Cw_dn15 dn15 0 10f
Cw_dn16 dn16 0 10f
Cw_dn17 dn17 0 10f
Cw_ch ch 0 25f
Cw_chb chb 0 25f
Cw_guard guard 0 25f
Cw_guardb guardb 0 25f
* DOUT: a register input and 50 um of wire each (the fixture's load).
Cl_dout6 dout6 0 8f
Cl_dout5 dout5 0 8f
Cl_dout4 dout4 0 8f
Cl_dout3 dout3 0 8f
Cl_dout2 dout2 0 8f
Cl_dout1 dout1 0 8f
Cl_dout0 dout0 0 8f

* Simulator settings: default tolerances and a 0.2 ns maximum step (DR-14, DR-22). A 1 ns step
* failed the comparison (make epd-settings, tt: 27 slips and 14 late clocks where the 0.2 ns run
* has 0 and 3) for 20% less time. No device bypass (bypass=0): with `.option bypass=1`
* a count flop ignored its clock on a short run of the continuous case at ff_1v89_125 (its master
* node fell to -0.13 V with its data steady), which bypass=0 does not do (doc/failures.md).
.option klu bypass=0
.tran 0.1n {tstop} 0 0.2n

.control
* The flop clock nets of the detector, one place: the post takes every vector of epd_clocks.txt
* as a clock net and prints min_pulse_<net>_ns for each (mapped netlist of 220 cells: the rings'
* parities pa and pb of taps 0, 5 and 10 clock lead's flip-flops, wa and wb write lead, ev
* clocks the Gray count, sclk the sampling flops and DOUT's latches, clk the reset flop and,
* inverted, the chop divider).
set clocknets = ( xdut.pa xdut.pb xdut.wa xdut.wb xdut.ev xdut.sclk clk )
set signals = ( clk rst_n dout6 dout5 dout4 dout3 dout2 dout1 dout0 ta0 tb0 vdi gen )
save $signals $clocknets
run
set wr_vecnames
set wr_singlescale
wrdata epd.txt $signals
wrdata epd_clocks.txt $clocknets
rusage time
.endc
.end
