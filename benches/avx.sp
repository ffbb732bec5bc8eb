* avx: the summing node's gain from the input (a_vx) and its settling after a chop edge.
* The front end as the top level connects it (spice/thinring_dsm.spice): chop_in, cnet, dacdrv and
* gm on transistors, gm's outputs held near the rings' levels (0.65 V for cco1, 0.6 V for cco2) by
* 10 kOhm loads. The chop line comes as in the circuit: the logic's divider of kit cells (inv_2,
* two dfrbp_1, the dfrbp_2 whose Q and Q_N are CH and CHB) clocked by CLK; GUARD and GUARDB from
* the logic's nand2_2 and and2_2; the DAC lines from the logic's xor2_4, xor2_1 and xnor2_1 cells
* with their sample inputs tied to one code, so CH carries its real load (the 20 fF wire of the
* top level, chop_in, gm's demodulator, seven XOR inputs). Input through 1 kOhm a side, CLK
* through 50 Ohm with 0.5 ns edges.
* Each point: reset released at a rising CLK edge, CH's first edge at the fourth falling CLK edge
* after it (e0), then chop edges e1, e2, ... every 250 ns. The input is x - 0.05 FS until e3, where
* it steps (1 ns edge) to x + 0.05 FS; the DAC holds the code nearest x from the release on (the
* logic's mid-scale reset code 64 before it, so that the parked summing nodes store zero input
* against mid-scale as in the circuit), so VX stays within a few codes of zero as in the loop.
* scripts/avx_post.py demodulates VXP - VXN over the CLK-high halves of [e1, e3) and [e4, e6)
* (one chop period each: eight CLK-high halves) and takes a_vx as their difference over 0.1 FS;
* tau from the exponential tail of VXP - VXN 8 to 28 ns after each chop edge inside them.
* Points: 0, 0.1, 0.5 and 0.9 FS at codes 64, 70, 95 and 121 (design review DR-2, DR-31).
* About 4 to 5 minutes a point (17 to 20 minutes a corner) on one thread.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/chop_in.spice
.include ../build/xschem/cnet.spice
.include ../build/xschem/dacdrv.spice
.include ../build/xschem/gm.spice

.param tper = 62.5n
.param tclk0 = 20n
.param trel = {tclk0 + 2*tper + 0.3n}
* e0 = tclk0 + 5.5 tper (the fourth falling edge after the release) plus the divider's delay
.param tstep = {tclk0 + 5.5*tper + 12*tper}
.param tstop = {tclk0 + 5.5*tper + 24*tper + 8n}
.param vcm = 0.9
.param vfs = 0.6364
.param dx = 0.05
.param x = 0
* the DAC's code: the one nearest the input x (63.5 + 63.5 x, rounded)
.param code = {floor(63.5 + 63.5*x + 0.5)}

Vdd VDD 0 {vdd}
Vref_src vref_src 0 {vref}
Rref vref_src VREF 10
Cref VREF 0 10n
Ibias 0 IBIAS 5u

* input: common mode 0.9 V, differential x - dx then x + dx (in FS), 1 kOhm a side
Vin vin 0 PWL(0 {(x-dx)*vfs} {tstep} {(x-dx)*vfs} {tstep+1n} {(x+dx)*vfs})
Vcm cm 0 {vcm}
Ep inp_src cm vin 0 0.5
En inn_src cm vin 0 -0.5
Rinp inp_src INP 1k
Rinn inn_src INN 1k

* CLK: 16 MHz, rising edges (50%) at tclk0 + k tper, 0.5 ns edges, through 50 Ohm
Vclk clk_src 0 PULSE(0 {vdd} {tclk0-0.25n} 0.5n 0.5n {tper/2-0.5n} {tper})
Rclk clk_src CLK 50
* reset: lrstb (the logic's net rstb, reset of its flops) rises 0.3 ns after a rising CLK edge, with RST/RSTB
Vlrstb lrstb 0 PWL(0 0 {trel} 0 {trel+0.2n} {vdd})
Vrst RST 0 PWL(0 {vdd} {trel} {vdd} {trel+0.2n} 0)
Vrstbb RSTB 0 PWL(0 0 {trel} 0 {trel+0.2n} {vdd})

* the logic's chop divider and guard (rtl/dsm_logic.sv), kit cells
xclkn CLK 0 0 VDD VDD clkn sky130_fd_sc_hd__inv_2
xdiv0 clkn c0n lrstb 0 0 VDD VDD c0 c0n sky130_fd_sc_hd__dfrbp_1
xdiv1 c0n c1n lrstb 0 0 VDD VDD c1 c1n sky130_fd_sc_hd__dfrbp_1
xch c1n CHB lrstb 0 0 VDD VDD CH CHB sky130_fd_sc_hd__dfrbp_2
xguard CLK lrstb 0 0 VDD VDD GUARD sky130_fd_sc_hd__nand2_2
xguardb CLK lrstb 0 0 VDD VDD GUARDB sky130_fd_sc_hd__and2_2
* the top level's wire estimates on the chop and guard lines (about 200 um each)
Cw_CH CH 0 20f
Cw_CHB CHB 0 20f
Cw_GUARD GUARD 0 20f
Cw_GUARDB GUARDB 0 20f

* The sampled code held: cnt = {q7, q6, q5} = floor(code/16), U_k = (code mod 16 > k), the sampled
* phase lines ps_k = U_k XOR q5 (the logic's inputs to its DAC XORs), tied to VDD or VSS.
.param n3 = {floor(code/16)}
.param su = {code - 16*floor(code/16)}
.param q7 = {floor(n3/4)}
.param q6 = {floor(n3/2) - 2*floor(n3/4)}
.param q5 = {n3 - 2*floor(n3/2)}
.param u0 = {floor((su - 0 + 15)/16)}
.param u1 = {floor((su - 1 + 15)/16)}
.param u2 = {floor((su - 2 + 15)/16)}
.param u3 = {floor((su - 3 + 15)/16)}
.param u4 = {floor((su - 4 + 15)/16)}
.param u5 = {floor((su - 5 + 15)/16)}
.param u6 = {floor((su - 6 + 15)/16)}
.param u7 = {floor((su - 7 + 15)/16)}
.param u8 = {floor((su - 8 + 15)/16)}
.param u9 = {floor((su - 9 + 15)/16)}
.param u10 = {floor((su - 10 + 15)/16)}
.param u11 = {floor((su - 11 + 15)/16)}
.param u12 = {floor((su - 12 + 15)/16)}
.param u13 = {floor((su - 13 + 15)/16)}
.param u14 = {floor((su - 14 + 15)/16)}
* In reset the code is 64 (q7 = 1, every other line 0); the held code from the release on.
Vq7 q7s 0 PWL(0 {vdd} {trel} {vdd} {trel+0.2n} {q7*vdd})
Vq6 q6s 0 PWL(0 0 {trel} 0 {trel+0.2n} {q6*vdd})
Vq5 q5s 0 PWL(0 0 {trel} 0 {trel+0.2n} {q5*vdd})
Vps0 ps0 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u0 + q5 - 2*u0*q5)*vdd})
Vps1 ps1 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u1 + q5 - 2*u1*q5)*vdd})
Vps2 ps2 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u2 + q5 - 2*u2*q5)*vdd})
Vps3 ps3 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u3 + q5 - 2*u3*q5)*vdd})
Vps4 ps4 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u4 + q5 - 2*u4*q5)*vdd})
Vps5 ps5 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u5 + q5 - 2*u5*q5)*vdd})
Vps6 ps6 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u6 + q5 - 2*u6*q5)*vdd})
Vps7 ps7 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u7 + q5 - 2*u7*q5)*vdd})
Vps8 ps8 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u8 + q5 - 2*u8*q5)*vdd})
Vps9 ps9 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u9 + q5 - 2*u9*q5)*vdd})
Vps10 ps10 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u10 + q5 - 2*u10*q5)*vdd})
Vps11 ps11 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u11 + q5 - 2*u11*q5)*vdd})
Vps12 ps12 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u12 + q5 - 2*u12*q5)*vdd})
Vps13 ps13 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u13 + q5 - 2*u13*q5)*vdd})
Vps14 ps14 0 PWL(0 0 {trel} 0 {trel+0.2n} {(u14 + q5 - 2*u14*q5)*vdd})
* the logic's DAC line gates: DP_k = ps_k XOR z with z = q5 XOR CH; DP_15+k = q_k XOR CH
xz q5s CH 0 0 VDD VDD z sky130_fd_sc_hd__xor2_4
xp0 ps0 z 0 0 VDD VDD DP0 sky130_fd_sc_hd__xor2_1
xn0 ps0 z 0 0 VDD VDD DN0 sky130_fd_sc_hd__xnor2_1
xp1 ps1 z 0 0 VDD VDD DP1 sky130_fd_sc_hd__xor2_1
xn1 ps1 z 0 0 VDD VDD DN1 sky130_fd_sc_hd__xnor2_1
xp2 ps2 z 0 0 VDD VDD DP2 sky130_fd_sc_hd__xor2_1
xn2 ps2 z 0 0 VDD VDD DN2 sky130_fd_sc_hd__xnor2_1
xp3 ps3 z 0 0 VDD VDD DP3 sky130_fd_sc_hd__xor2_1
xn3 ps3 z 0 0 VDD VDD DN3 sky130_fd_sc_hd__xnor2_1
xp4 ps4 z 0 0 VDD VDD DP4 sky130_fd_sc_hd__xor2_1
xn4 ps4 z 0 0 VDD VDD DN4 sky130_fd_sc_hd__xnor2_1
xp5 ps5 z 0 0 VDD VDD DP5 sky130_fd_sc_hd__xor2_1
xn5 ps5 z 0 0 VDD VDD DN5 sky130_fd_sc_hd__xnor2_1
xp6 ps6 z 0 0 VDD VDD DP6 sky130_fd_sc_hd__xor2_1
xn6 ps6 z 0 0 VDD VDD DN6 sky130_fd_sc_hd__xnor2_1
xp7 ps7 z 0 0 VDD VDD DP7 sky130_fd_sc_hd__xor2_1
xn7 ps7 z 0 0 VDD VDD DN7 sky130_fd_sc_hd__xnor2_1
xp8 ps8 z 0 0 VDD VDD DP8 sky130_fd_sc_hd__xor2_1
xn8 ps8 z 0 0 VDD VDD DN8 sky130_fd_sc_hd__xnor2_1
xp9 ps9 z 0 0 VDD VDD DP9 sky130_fd_sc_hd__xor2_1
xn9 ps9 z 0 0 VDD VDD DN9 sky130_fd_sc_hd__xnor2_1
xp10 ps10 z 0 0 VDD VDD DP10 sky130_fd_sc_hd__xor2_1
xn10 ps10 z 0 0 VDD VDD DN10 sky130_fd_sc_hd__xnor2_1
xp11 ps11 z 0 0 VDD VDD DP11 sky130_fd_sc_hd__xor2_1
xn11 ps11 z 0 0 VDD VDD DN11 sky130_fd_sc_hd__xnor2_1
xp12 ps12 z 0 0 VDD VDD DP12 sky130_fd_sc_hd__xor2_1
xn12 ps12 z 0 0 VDD VDD DN12 sky130_fd_sc_hd__xnor2_1
xp13 ps13 z 0 0 VDD VDD DP13 sky130_fd_sc_hd__xor2_1
xn13 ps13 z 0 0 VDD VDD DN13 sky130_fd_sc_hd__xnor2_1
xp14 ps14 z 0 0 VDD VDD DP14 sky130_fd_sc_hd__xor2_1
xn14 ps14 z 0 0 VDD VDD DN14 sky130_fd_sc_hd__xnor2_1
xp15 q5s CH 0 0 VDD VDD DP15 sky130_fd_sc_hd__xor2_1
xn15 q5s CH 0 0 VDD VDD DN15 sky130_fd_sc_hd__xnor2_1
xp16 q6s CH 0 0 VDD VDD DP16 sky130_fd_sc_hd__xor2_1
xn16 q6s CH 0 0 VDD VDD DN16 sky130_fd_sc_hd__xnor2_1
xp17 q7s CH 0 0 VDD VDD DP17 sky130_fd_sc_hd__xor2_1
xn17 q7s CH 0 0 VDD VDD DN17 sky130_fd_sc_hd__xnor2_1

* The front end as the top level connects it.
xbias IBIAS VBN VBP VCMX VDD 0 RST RSTB bias
xchop INP INN CH CHB RST RSTB AP AN VDD 0 chop_in
xcnet AP AN BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN17 BN16 BN15 BN14 BN13 BN12 BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCMX RST VXP VXN 0 cnet
xdac DP17 DP16 DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN17 DN16 DN15 DN14 DN13 DN12 DN11 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0
+ BN17 BN16 BN15 BN14 BN13 BN12 BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VDD 0 dacdrv
xgm VXP VXN CH CHB GUARD GUARDB VBP VBN O1P O1N O2P O2N VDD 0 gm
* the DAC lines' wire estimates of the top level (about 100 um each)
Cw_DP0 DP0 0 10f
Cw_DP1 DP1 0 10f
Cw_DP2 DP2 0 10f
Cw_DP3 DP3 0 10f
Cw_DP4 DP4 0 10f
Cw_DP5 DP5 0 10f
Cw_DP6 DP6 0 10f
Cw_DP7 DP7 0 10f
Cw_DP8 DP8 0 10f
Cw_DP9 DP9 0 10f
Cw_DP10 DP10 0 10f
Cw_DP11 DP11 0 10f
Cw_DP12 DP12 0 10f
Cw_DP13 DP13 0 10f
Cw_DP14 DP14 0 10f
Cw_DP15 DP15 0 10f
Cw_DP16 DP16 0 10f
Cw_DP17 DP17 0 10f
Cw_DN0 DN0 0 10f
Cw_DN1 DN1 0 10f
Cw_DN2 DN2 0 10f
Cw_DN3 DN3 0 10f
Cw_DN4 DN4 0 10f
Cw_DN5 DN5 0 10f
Cw_DN6 DN6 0 10f
Cw_DN7 DN7 0 10f
Cw_DN8 DN8 0 10f
Cw_DN9 DN9 0 10f
Cw_DN10 DN10 0 10f
Cw_DN11 DN11 0 10f
Cw_DN12 DN12 0 10f
Cw_DN13 DN13 0 10f
Cw_DN14 DN14 0 10f
Cw_DN15 DN15 0 10f
Cw_DN16 DN16 0 10f
Cw_DN17 DN17 0 10f
* gm's next stages held near their levels (cco1's input about 0.65 V, cco2's about 0.6 V)
Vl1 vl1 0 0.65
RL1P O1P vl1 10k
RL1N O1N vl1 10k
Vl2 vl2 0 0.6
RL2P O2P vl2 10k
RL2N O2N vl2 10k

* Default tolerances, a 0.2 ns maximum step, no device bypass (as the whole-circuit benches).
.option klu bypass=0
.save v(VXP) v(VXN) v(AP) v(AN) v(CH) v(CHB) v(CLK) v(VDD)
.tran 0.1n {tstop} 0 0.2n
.control
set wr_singlescale
set wr_vecnames
* the windows in chop edges after the first (e0): A = [e1, e3), B = [e4, e6); dx in FS
echo "windows 1 3 4 6" > avx_points.txt
echo "dx 0.05" >> avx_points.txt
let k = 0
foreach xv 0 0.1 0.5 0.9
  alterparam x = $xv
  reset
  run
  let k = k + 1
  let vsup = v(VDD)[0]
  if k = 1
    echo "vdd $&vsup" >> avx_points.txt
  end
  wrdata avx_p{$&k}.txt v(VXP) v(VXN) v(CH) v(CLK) v(AP) v(AN)
  echo "point avx_p{$&k} $xv" >> avx_points.txt
  destroy all
end
.endc
.end
