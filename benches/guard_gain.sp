* guard_gain: the loop's two gains as the rings see them, with the guard and the chopper running.
* The front end (chop_in, cnet, dacdrv), gm, cco1 and cco2 on transistors, no detector: the DAC
* held at one code (its lines follow CH as the logic's XOR gates make them), zero input through
* 1 kOhm a side, CLK-derived GUARD and CH from bench sources (GUARD high while CLK is low, CH
* toggling 0.6 ns after every fourth falling CLK edge), reset released at a rising edge. The
* input error is then code - 63.5 LSB; the rings' frequency differences over 80 clocks give the
* O1 path into cco1 and the O2 path into cco2 per code of error (pwmdac left out: its PD lines
* would mix cco1's phase into cco2). Run at codes 61 and 66; the gm bench's static gains times
* the rings' MHz per uA give what an instant input node would (design review DR-26, the loop
* model's block numbers); the ratio is the share the rings' input nodes pass while the guard's
* short resets them every period. A deck of the failing moment, run by `make guard-gain C=...`.
.param tper = 62.5n
.param tclk0 = 20n
.param trel = {tclk0 + 16*tper}
.param ta = {trel + 8*tper}
* (1.52 us: the measurements below start there; a .control block cannot read .param values)
.param tstop = {trel + 88*tper}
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
Bdp17 DP17 0 V = l17*v(CHB) + (1 - l17)*v(CH)
Bdp16 DP16 0 V = l16*v(CHB) + (1 - l16)*v(CH)
Bdp15 DP15 0 V = l15*v(CHB) + (1 - l15)*v(CH)
Bdp14 DP14 0 V = l14*v(CHB) + (1 - l14)*v(CH)
Bdp13 DP13 0 V = l13*v(CHB) + (1 - l13)*v(CH)
Bdp12 DP12 0 V = l12*v(CHB) + (1 - l12)*v(CH)
Bdp11 DP11 0 V = l11*v(CHB) + (1 - l11)*v(CH)
Bdp10 DP10 0 V = l10*v(CHB) + (1 - l10)*v(CH)
Bdp9 DP9 0 V = l9*v(CHB) + (1 - l9)*v(CH)
Bdp8 DP8 0 V = l8*v(CHB) + (1 - l8)*v(CH)
Bdp7 DP7 0 V = l7*v(CHB) + (1 - l7)*v(CH)
Bdp6 DP6 0 V = l6*v(CHB) + (1 - l6)*v(CH)
Bdp5 DP5 0 V = l5*v(CHB) + (1 - l5)*v(CH)
Bdp4 DP4 0 V = l4*v(CHB) + (1 - l4)*v(CH)
Bdp3 DP3 0 V = l3*v(CHB) + (1 - l3)*v(CH)
Bdp2 DP2 0 V = l2*v(CHB) + (1 - l2)*v(CH)
Bdp1 DP1 0 V = l1*v(CHB) + (1 - l1)*v(CH)
Bdp0 DP0 0 V = l0*v(CHB) + (1 - l0)*v(CH)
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
* cco1's taps as nets of this level, for the measurements
Bta1 ta1 0 V = v(xcco1.tA[0])
Btb1 tb1 0 V = v(xcco1.tB[0])
Cta1 ta1 0 1f
Ctb1 tb1 0 1f

.option klu bypass=0
.save v(ta1) v(tb1) v(TA0) v(TB0) v(VXP) v(VXN) v(O1P) v(O1N) v(O2P) v(O2N) v(CH) v(GUARD)
.tran 0.1n {tstop} 0 0.2n
.control
let df1 = vector(2)
let df2 = vector(2)
let k = 0
foreach c 61 66
  alterparam code = $c
  reset
  run
  * cco1 (about 0.9 MHz): two full cycles of each ring from ta; cco2 (about 8 MHz): 20 cycles
  meas tran a1s when v(ta1)=0.9 rise=1 from=1.52u
  meas tran a1e when v(ta1)=0.9 rise=3 from=1.52u
  meas tran b1s when v(tb1)=0.9 rise=1 from=1.52u
  meas tran b1e when v(tb1)=0.9 rise=3 from=1.52u
  meas tran a2s when v(TA0)=0.9 rise=1 from=1.52u
  meas tran a2e when v(TA0)=0.9 rise=21 from=1.52u
  meas tran b2s when v(TB0)=0.9 rise=1 from=1.52u
  meas tran b2e when v(TB0)=0.9 rise=21 from=1.52u
  let df1[k] = 2/(a1e - a1s) - 2/(b1e - b1s)
  let df2[k] = 20/(a2e - a2s) - 20/(b2e - b2s)
  let k = k + 1
end
* per code of error (code - 63.5): the code falls from 66 to 61 as the error grows by 5 codes
let o1_khz_per_code = (df1[0] - df1[1])/5/1e3
let o2_khz_per_code = (df2[0] - df2[1])/5/1e3
let cco1_offset_codes = -(df1[0] + df1[1])/2/((df1[0] - df1[1])/5)
let cco1_df_61_khz = df1[0]/1e3
let cco1_df_66_khz = df1[1]/1e3
let cco2_df_61_khz = df2[0]/1e3
let cco2_df_66_khz = df2[1]/1e3
print cco1_df_61_khz cco1_df_66_khz cco2_df_61_khz cco2_df_66_khz
print o1_khz_per_code o2_khz_per_code cco1_offset_codes
.endc
