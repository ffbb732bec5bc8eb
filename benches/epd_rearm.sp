* epd_rearm: the mapped detector logic (dsm_logic) on kit cell transistors, no rings: both rings'
* tap 0 rising edges near-coincident at the NOR fold, the order of the two edges swept case by
* case (design review DR-34, DR-15).
*
* Both rings stand at the same state (stage edge 29 of the ring model of tests/logic: taps
* (T0,T5,T10) = 010, phase lines all low, lead 0, count n = 4) and, 10 ns after each case's release edge,
* both take edge 30 (tap 0 rises), ring B eps after ring A. Clean edges agree: ring B first
* (eps < 0) makes lead 1, one count down; ring A first leaves lead at 0. Within about a setup
* time plus the selectors' skew of coincidence each ring's flop can take the other ring's
* tap as moved (or as not moved), the two samples differ, both rings' write pulses overlap
* (a set wins while both are high) and lead can go to 1 and back to 0 a write pulse later
* (1.1 to 1.6 ns): a crossing and a reversal. The event logic must then leave Q5 equal to lead
* and keep every low time of ev at 1.1 ns or more (3 x the count flop's minimum pulse at
* ss_1v71_m40, DR-15). Each case: RST_N low 25 to 15 ns before its release edge (the taps
* return to edge 29 inside that reset), release on the rising CLK edge, the edges 10 ns later,
* 30 ns to watch. eps = -0.40, -0.35, -0.30, -0.25, -0.20, -0.15, -0.10, -0.05, +0.00, +0.05, +0.10, +0.15, +0.20, +0.25, +0.30, +0.35, +0.40 ns.
* scripts/rearm_post.py reads rearm.txt.
.include build/logic/dsm_logic.spice

.param tper = 62.5n
.param tclk0 = 10n
.param tstop = 1202.5n

Vdd vdd 0 {vdd}
Vss vss 0 0
* CLK: 16 MHz, 0.5 ns edges, through 50 ohm
Vclk clk_s 0 PULSE(0 {vdd} {tclk0} 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clk_s clk 50
* RST_N: low 25 to 15 ns before each case's release edge, through 50 ohm
Vrst rst_s 0 PWL(0n 0 120n 0 120.5n {vdd} 172.5n {vdd} 173n 0 182.5n 0 183n {vdd} 235n {vdd}
+ 235.5n 0 245n 0 245.5n {vdd} 297.5n {vdd} 298n 0 307.5n 0 308n {vdd} 360n {vdd} 360.5n 0
+ 370n 0 370.5n {vdd} 422.5n {vdd} 423n 0 432.5n 0 433n {vdd} 485n {vdd} 485.5n 0 495n 0
+ 495.5n {vdd} 547.5n {vdd} 548n 0 557.5n 0 558n {vdd} 610n {vdd} 610.5n 0 620n 0 620.5n {vdd}
+ 672.5n {vdd} 673n 0 682.5n 0 683n {vdd} 735n {vdd} 735.5n 0 745n 0 745.5n {vdd} 797.5n {vdd}
+ 798n 0 807.5n 0 808n {vdd} 860n {vdd} 860.5n 0 870n 0 870.5n {vdd} 922.5n {vdd} 923n 0
+ 932.5n 0 933n {vdd} 985n {vdd} 985.5n 0 995n 0 995.5n {vdd} 1047.5n {vdd} 1048n 0 1057.5n 0
+ 1058n {vdd} 1110n {vdd} 1110.5n 0 1120n 0 1120.5n {vdd})
Rrst rst_s rst_n 50
* taps 0: 0.3 ns edges through 200 ohm (the restorers' output resistance); each rises 10 ns
* after the release edge (ring B eps later) and falls back 20 ns before the next one, in reset
Vta0 ta0_s 0 PWL(0n 0 145n 0 145.3n {vdd} 177.5n {vdd} 177.8n 0 207.5n 0 207.8n {vdd}
+ 240n {vdd} 240.3n 0 270n 0 270.3n {vdd} 302.5n {vdd} 302.8n 0 332.5n 0 332.8n {vdd}
+ 365n {vdd} 365.3n 0 395n 0 395.3n {vdd} 427.5n {vdd} 427.8n 0 457.5n 0 457.8n {vdd}
+ 490n {vdd} 490.3n 0 520n 0 520.3n {vdd} 552.5n {vdd} 552.8n 0 582.5n 0 582.8n {vdd}
+ 615n {vdd} 615.3n 0 645n 0 645.3n {vdd} 677.5n {vdd} 677.8n 0 707.5n 0 707.8n {vdd}
+ 740n {vdd} 740.3n 0 770n 0 770.3n {vdd} 802.5n {vdd} 802.8n 0 832.5n 0 832.8n {vdd}
+ 865n {vdd} 865.3n 0 895n 0 895.3n {vdd} 927.5n {vdd} 927.8n 0 957.5n 0 957.8n {vdd}
+ 990n {vdd} 990.3n 0 1020n 0 1020.3n {vdd} 1052.5n {vdd} 1052.8n 0 1082.5n 0 1082.8n {vdd}
+ 1115n {vdd} 1115.3n 0 1145n 0 1145.3n {vdd} 1177.5n {vdd} 1177.8n 0)
Rta0 ta0_s ta0 200
Vtb0 tb0_s 0 PWL(0n 0 144.6n 0 144.9n {vdd} 177.5n {vdd} 177.8n 0 207.15n 0 207.45n {vdd}
+ 240n {vdd} 240.3n 0 269.7n 0 270n {vdd} 302.5n {vdd} 302.8n 0 332.25n 0 332.55n {vdd}
+ 365n {vdd} 365.3n 0 394.8n 0 395.1n {vdd} 427.5n {vdd} 427.8n 0 457.35n 0 457.65n {vdd}
+ 490n {vdd} 490.3n 0 519.9n 0 520.2n {vdd} 552.5n {vdd} 552.8n 0 582.45n 0 582.75n {vdd}
+ 615n {vdd} 615.3n 0 645n 0 645.3n {vdd} 677.5n {vdd} 677.8n 0 707.55n 0 707.85n {vdd}
+ 740n {vdd} 740.3n 0 770.1n 0 770.4n {vdd} 802.5n {vdd} 802.8n 0 832.65n 0 832.95n {vdd}
+ 865n {vdd} 865.3n 0 895.2n 0 895.5n {vdd} 927.5n {vdd} 927.8n 0 957.75n 0 958.05n {vdd}
+ 990n {vdd} 990.3n 0 1020.3n 0 1020.6n {vdd} 1052.5n {vdd} 1052.8n 0 1082.85n 0 1083.15n {vdd}
+ 1115n {vdd} 1115.3n 0 1145.4n 0 1145.7n {vdd} 1177.5n {vdd} 1177.8n 0)
Rtb0 tb0_s tb0 200
* the other taps stand at edge 29 (odd taps high), the same in both rings
Vta1 ta1 0 {vdd}
Vta2 ta2 0 0
Vta3 ta3 0 {vdd}
Vta4 ta4 0 0
Vta5 ta5 0 {vdd}
Vta6 ta6 0 0
Vta7 ta7 0 {vdd}
Vta8 ta8 0 0
Vta9 ta9 0 {vdd}
Vta10 ta10 0 0
Vta11 ta11 0 {vdd}
Vta12 ta12 0 0
Vta13 ta13 0 {vdd}
Vta14 ta14 0 0
Vtb1 tb1 0 {vdd}
Vtb2 tb2 0 0
Vtb3 tb3 0 {vdd}
Vtb4 tb4 0 0
Vtb5 tb5 0 {vdd}
Vtb6 tb6 0 0
Vtb7 tb7 0 {vdd}
Vtb8 tb8 0 0
Vtb9 tb9 0 {vdd}
Vtb10 tb10 0 0
Vtb11 tb11 0 {vdd}
Vtb12 tb12 0 0
Vtb13 tb13 0 {vdd}
Vtb14 tb14 0 0

xdut ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 clk rst_n
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ ch chb guard guardb rst rstb dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss dsm_logic

* Simulator settings of the detector benches: default tolerances, a 0.2 ns maximum step, no
* device bypass (DR-14, DR-22).
.option klu bypass=0
.tran 0.1n {tstop} 0 0.2n

.control
set signals = ( clk rst_n ta0 tb0 xdut.lead xdut.q5 xdut.ev )
save $signals
run
set wr_vecnames
set wr_singlescale
wrdata rearm.txt $signals
.endc
.end
