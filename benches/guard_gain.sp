* guard_gain: the loop's two gains as the rings see them, with the guard and the chopper running.
* The front end (chop_in, cnet, dacdrv), gm, cco1 and cco2 on transistors, no detector: the DAC
* held at one code (its lines follow CH as the logic's XOR gates make them; the reset code 64 until
* release), zero input through 1 kOhm a side, CLK-derived GUARD and CH from bench sources (GUARD high
* while CLK is low, CH toggling 0.6 ns after every fourth falling CLK edge), reset released at a
* rising edge. The
* input error is then code - 63.5 LSB; the rings' frequency differences over 48 clocks (six chop
* periods) give the O1 path into cco1 and the O2 path into cco2 per code of error (pwmdac left out:
* its PD lines would mix cco1's phase into cco2). Run at codes 61 and 66; the gm bench's static
* gains times the rings' MHz per uA give what an instant input node would while CLK is high (design
* review DR-26, the loop model's block numbers); the ratio is the share of it that reaches the
* rings with the guard running (DR-28: at least 0.9). The post (scripts/guard_gain_post.py) counts
* the phases and prints the gains, shares and cco1's own offset; `make guard-gain C=...`.
.param tper = 62.5n
.param tclk0 = 20n
.param trel = {tclk0 + 16*tper}
.param ta = {trel + 8*tper}
* (1.52 us: the measurements below start there; a .control block cannot read .param values)
.param tstop = {trel + 56*tper}
.param code = 61

Vdd VDD 0 {vdd}
Vref_src vref_src 0 {vref}
Rref vref_src VREF 10
Cref VREF 0 10n
Ibias 0 IBIAS 5u
Vinp inp_src 0 0.9
Vinn inn_src 0 0.9
Rinp inp_src INP 1k
Rinn inn_src INN 1k
* GUARD: high while CLK is low (released at the first rising edge after reset); 0.2 ns edges
Vg GUARD 0 PULSE({vdd} 0 {trel} 0.2n 0.2n {tper/2-0.2n} {tper})
Eg GUARDB 0 VDD GUARD 1
* CH: f_CLK/8, first edge at the fourth falling CLK edge after release, plus 0.6 ns
Vch CH 0 PULSE(0 {vdd} {trel+3.5*tper+0.6n} 0.2n 0.2n {4*tper-0.2n} {8*tper})
Ech CHB 0 VDD CH 1
Vrst RST 0 PWL(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Erst RSTB 0 VDD RST 1
* DAC lines of the held code: line k high -> DP = CHB, else DP = CH (DP = line XOR CH); DN = NOT DP.
.param n3 = {floor(code/16)}
.param su = {code - 16*floor(code/16)}
.param l17 = {floor(n3/4)}
.param l16 = {floor(n3/2) - 2*floor(n3/4)}
.param l15 = {n3 - 2*floor(n3/2)}
* unary line k is high when su > k: floor((su - k + 15)/16) for su in 0..15, k in 0..14
.param l14 = {floor((su - 14 + 15)/16)}
.param l13 = {floor((su - 13 + 15)/16)}
.param l12 = {floor((su - 12 + 15)/16)}
.param l11 = {floor((su - 11 + 15)/16)}
.param l10 = {floor((su - 10 + 15)/16)}
.param l9 = {floor((su - 9 + 15)/16)}
.param l8 = {floor((su - 8 + 15)/16)}
.param l7 = {floor((su - 7 + 15)/16)}
.param l6 = {floor((su - 6 + 15)/16)}
.param l5 = {floor((su - 5 + 15)/16)}
.param l4 = {floor((su - 4 + 15)/16)}
.param l3 = {floor((su - 3 + 15)/16)}
.param l2 = {floor((su - 2 + 15)/16)}
.param l1 = {floor((su - 1 + 15)/16)}
.param l0 = {floor((su - 0 + 15)/16)}
* In reset the lines hold the logic's reset code, 64 (line 17 alone high; rtl/dsm_logic.sv), as in the
* circuit: the summing nodes are parked there, and R_b keeps that charge for R_b C_tot (about 23 us).
* Parked at the held code instead, VX kept half the code's chopped swing as a part that does not chop
* (-12 mV at code 61, tt), which pushed the O1 limiter into its bound in one chop phase.
Vsel SEL 0 PWL(0 1 {trel} 1 {trel+0.2n} 0)
.param r17 = 1
.param r16 = 0
.param r15 = 0
.param r14 = 0
.param r13 = 0
.param r12 = 0
.param r11 = 0
.param r10 = 0
.param r9 = 0
.param r8 = 0
.param r7 = 0
.param r6 = 0
.param r5 = 0
.param r4 = 0
.param r3 = 0
.param r2 = 0
.param r1 = 0
.param r0 = 0
Bdp17 DP17 0 V = (v(SEL)*r17 + (1 - v(SEL))*l17)*v(CHB) + (1 - (v(SEL)*r17 + (1 - v(SEL))*l17))*v(CH)
Bdp16 DP16 0 V = (v(SEL)*r16 + (1 - v(SEL))*l16)*v(CHB) + (1 - (v(SEL)*r16 + (1 - v(SEL))*l16))*v(CH)
Bdp15 DP15 0 V = (v(SEL)*r15 + (1 - v(SEL))*l15)*v(CHB) + (1 - (v(SEL)*r15 + (1 - v(SEL))*l15))*v(CH)
Bdp14 DP14 0 V = (v(SEL)*r14 + (1 - v(SEL))*l14)*v(CHB) + (1 - (v(SEL)*r14 + (1 - v(SEL))*l14))*v(CH)
Bdp13 DP13 0 V = (v(SEL)*r13 + (1 - v(SEL))*l13)*v(CHB) + (1 - (v(SEL)*r13 + (1 - v(SEL))*l13))*v(CH)
Bdp12 DP12 0 V = (v(SEL)*r12 + (1 - v(SEL))*l12)*v(CHB) + (1 - (v(SEL)*r12 + (1 - v(SEL))*l12))*v(CH)
Bdp11 DP11 0 V = (v(SEL)*r11 + (1 - v(SEL))*l11)*v(CHB) + (1 - (v(SEL)*r11 + (1 - v(SEL))*l11))*v(CH)
Bdp10 DP10 0 V = (v(SEL)*r10 + (1 - v(SEL))*l10)*v(CHB) + (1 - (v(SEL)*r10 + (1 - v(SEL))*l10))*v(CH)
Bdp9 DP9 0 V = (v(SEL)*r9 + (1 - v(SEL))*l9)*v(CHB) + (1 - (v(SEL)*r9 + (1 - v(SEL))*l9))*v(CH)
Bdp8 DP8 0 V = (v(SEL)*r8 + (1 - v(SEL))*l8)*v(CHB) + (1 - (v(SEL)*r8 + (1 - v(SEL))*l8))*v(CH)
Bdp7 DP7 0 V = (v(SEL)*r7 + (1 - v(SEL))*l7)*v(CHB) + (1 - (v(SEL)*r7 + (1 - v(SEL))*l7))*v(CH)
Bdp6 DP6 0 V = (v(SEL)*r6 + (1 - v(SEL))*l6)*v(CHB) + (1 - (v(SEL)*r6 + (1 - v(SEL))*l6))*v(CH)
Bdp5 DP5 0 V = (v(SEL)*r5 + (1 - v(SEL))*l5)*v(CHB) + (1 - (v(SEL)*r5 + (1 - v(SEL))*l5))*v(CH)
Bdp4 DP4 0 V = (v(SEL)*r4 + (1 - v(SEL))*l4)*v(CHB) + (1 - (v(SEL)*r4 + (1 - v(SEL))*l4))*v(CH)
Bdp3 DP3 0 V = (v(SEL)*r3 + (1 - v(SEL))*l3)*v(CHB) + (1 - (v(SEL)*r3 + (1 - v(SEL))*l3))*v(CH)
Bdp2 DP2 0 V = (v(SEL)*r2 + (1 - v(SEL))*l2)*v(CHB) + (1 - (v(SEL)*r2 + (1 - v(SEL))*l2))*v(CH)
Bdp1 DP1 0 V = (v(SEL)*r1 + (1 - v(SEL))*l1)*v(CHB) + (1 - (v(SEL)*r1 + (1 - v(SEL))*l1))*v(CH)
Bdp0 DP0 0 V = (v(SEL)*r0 + (1 - v(SEL))*l0)*v(CHB) + (1 - (v(SEL)*r0 + (1 - v(SEL))*l0))*v(CH)
Bdn17 DN17 0 V = v(VDD) - v(DP17)
Bdn16 DN16 0 V = v(VDD) - v(DP16)
Bdn15 DN15 0 V = v(VDD) - v(DP15)
Bdn14 DN14 0 V = v(VDD) - v(DP14)
Bdn13 DN13 0 V = v(VDD) - v(DP13)
Bdn12 DN12 0 V = v(VDD) - v(DP12)
Bdn11 DN11 0 V = v(VDD) - v(DP11)
Bdn10 DN10 0 V = v(VDD) - v(DP10)
Bdn9 DN9 0 V = v(VDD) - v(DP9)
Bdn8 DN8 0 V = v(VDD) - v(DP8)
Bdn7 DN7 0 V = v(VDD) - v(DP7)
Bdn6 DN6 0 V = v(VDD) - v(DP6)
Bdn5 DN5 0 V = v(VDD) - v(DP5)
Bdn4 DN4 0 V = v(VDD) - v(DP4)
Bdn3 DN3 0 V = v(VDD) - v(DP3)
Bdn2 DN2 0 V = v(VDD) - v(DP2)
Bdn1 DN1 0 V = v(VDD) - v(DP1)
Bdn0 DN0 0 V = v(VDD) - v(DP0)

* The blocks as the top level connects them (spice/thinring_dsm.spice), less the logic and pwmdac.
xbias IBIAS VBN VBP VCMX VDD 0 RST RSTB bias
xchop INP INN CH CHB RST RSTB AP AN VDD 0 chop_in
xcnet AP AN BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN17 BN16 BN15 BN14 BN13 BN12 BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCMX RST VXP VXN 0 cnet
xdac DP17 DP16 DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN17 DN16 DN15 DN14 DN13 DN12 DN11 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN17 BN16 BN15 BN14 BN13 BN12 BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VDD 0 dacdrv
xgm VXP VXN CH CHB GUARD GUARDB VBP VBN O1P O1N O2P O2N VDD 0 gm
xcco1 O1P O1N RST RSTB PD4 PD3 PD2 PD1 PD0 VDD 0 cco1
xcco2 O2P O2N RST RSTB VBP TA14 TA13 TA12 TA11 TA10 TA9 TA8 TA7 TA6 TA5 TA4 TA3 TA2 TA1 TA0
+ TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1 TB0 VDD 0 cco2
* cco1's taps as nets of this level, for the measurements. Named c1ta/c1tb: SPICE ignores case, and
* the names ta1/tb1 were cco2's tap-1 nets TA1/TB1, which these sources then held at cco1's tap level,
* so each cco2 ring stood still while cco1's tap 0 was high (cco2 read 4.1 to 4.9 MHz, not 8.7).
Bc1ta c1ta 0 V = v(xcco1.tA[0])
Bc1tb c1tb 0 V = v(xcco1.tB[0])
Cc1ta c1ta 0 1f
Cc1tb c1tb 0 1f

.option klu bypass=0
.save v(c1ta) v(c1tb) v(TA0) v(TB0) v(O1P) v(O1N) v(O2P) v(O2N)
.tran 0.1n {tstop} 0 0.2n
.control
* each code's tap waveforms and ring input nodes for the post (scripts/guard_gain_post.py), which
* counts the rings' phases over six whole chop periods from ta (1.52 us) to tstop (4.52 us) and fits
* the input nodes' relaxation while the guard is shut
* (two blocks, not a foreach: in `guard_gain_$c.txt` ngspice reads the variable as c.txt)
alterparam code = 61
reset
run
wrdata guard_gain_61.txt v(c1ta) v(c1tb) v(TA0) v(TB0) v(O1P) v(O1N) v(O2P) v(O2N)
alterparam code = 66
reset
run
wrdata guard_gain_66.txt v(c1ta) v(c1tb) v(TA0) v(TB0) v(O1P) v(O1N) v(O2P) v(O2N)
.endc
