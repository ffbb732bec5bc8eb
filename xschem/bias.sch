v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: 5 uA reference mirrored to the unit gate voltages VBN, VBP and to VCMX (no self-biasing)} -400 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 -180 0 0 {name=p2 lab=VBN}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=VBP}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=VCMX}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
T {Units: nfet W=1 L=4 on VBN sinks 1 uA; pfet W=2 L=4 on VBP from VDD sources 1 uA (tt, saturation).} -400 -230 0 0 0.25 0.25 {}
T {Every mirror is built of these units (narrow-width effects make W=1 and W=2 devices non-scalable), so ratios are counts.} -400 -215 0 0 0.25 0.25 {}
T {Current: about 26 uA from VDD plus the 5 uA reference (bias alone, tt), over the plan's 15 uA: the VBP and VBN diodes run at 10 and 4 uA and the VY branch at 12 uA so that the bias and the parked summing nodes settle within about 1.5 us of power-up.} -400 -60 0 0 0.25 0.25 {}
T {VCMX = VY - Vsg(pfet_01v8_lvt): it follows the gm pair's Vth, so the pair's source stays about 0.35 V above the nfet-diode} -400 -45 0 0 0.25 0.25 {}
T {levels of its drains at every corner (a fixed VCMX left the pair in triode at ff, 125 C, where the lvt Vth falls to about 0.15 V).} -400 -30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0[4:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {reference diode: 5 units sink the bench's 5 uA (1 uA each)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1[9:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {10 units: 10 uA into the VBP diode. VBP carries about 150 pfet unit gates (about 10 pF): 10 uA slews it to its level in about 1 us after power-up (2 uA took over 3 us)} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP2[9:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {VBP diode: 10 pfet units at 10 uA, so one unit gives 1 uA} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP3[3:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {4 units: 4 uA into the VBN diode (faster start-up of VBN)} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=MN4[3:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {VBN diode: 4 nfet units at 4 uA, so one unit sinks 1 uA; isolated from the bench's source} 50 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP5[11:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l21 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 770 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {12 uA into VY: VY feeds MF, which charges the summing network (about 17 pF through the reset switches) to VCMX during reset} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNY[5:0] L=16 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l25 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 240 0 0 0 {name=l26 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 280 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {VY diode: 6 nfet W=1 L=16 at about 1 uA each, overdrive about 0.35 V: VY about 0.9 V, an nfet-diode level plus a margin} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 160 0 0 {name=MF L=0.5 W=87 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l29 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 280 130 0 0 {name=l31 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 280 160 0 0 {name=l32 sig_type=std_logic lab=VY}
T {pfet_01v8_lvt W=87 L=0.5 diode at 6 uA: the gm pair's current density and L, so the pair's source sits at VY (a replica); VCMX about 0.5 V at tt} 310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MN6[5:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l33 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 240 320 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 350 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {6 uA out of VCMX through MF} 310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 480 0 0 {name=C_CM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 450 0 0 {name=l37 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 260 510 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {about 1.9 pF: keeps VCMX stiff at f_CH against the R_b currents and the reset switch's charge (tau about 0.24 us)} 310 460 0 0 0.2 0.2 {}
T {VBP: MN1B, 10 nfet units from IBIAS's gate (10 uA), pull through MSB1; MP2B, 10 pfet diode units, carry them through MSP1: the same units and count as MN1 and MP2, so VBP's level in reset is the one it keeps. VBP carries about 10 pF of pfet gates: its slew goes from 10 to 20 uA.} 600 -180 0 0 0.2 0.2 {}
T {VBN: MP3B, 4 pfet units (4 uA), into MN4B, 4 nfet diode units, through MSP3 and MSN3: as MP3 and MN4, VBN slews at 8 uA.} 600 -165 0 0 0.2 0.2 {}
T {VY: MP5B, 12 pfet units (12 uA), into VY with MNYB, 12 more VY diode units, through MSP2 and MSN2: VY's level is kept at 1 uA a diode; while VCMX charges the summing network (about 19 pF) VY sags, the diodes conduct less and most of the 24 uA flows through MF: VCMX settles in about a third of the time (about 3 us at tt with 12 uA).} 600 -150 0 0 0.2 0.2 {}
T {Units, not single wide devices: a W=10 nfet against W=1 units set VBP 51 mV low in reset at ss_1v71_m40 (narrow-width effect), which then took 0.7 us to recover after release. Switches W/L 2/0.15 nfet and 4/0.15 pfet: a few fF of charge onto nodes of pF.} 600 -135 0 0 0.2 0.2 {}
T {Start-up boost, on only while RST is high (reset): each of the three slow nodes gets a second source and diode of about the same current density, so its level in reset is the one it keeps after release while its slew current is doubled or more (no current once released: no power, no noise).} 600 -200 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=RST}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=RSTB}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MSB1 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l102 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 620 30 0 0 {name=l103 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MN1B[9:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l105 sig_type=std_logic lab=nb1}
C {devices/lab_pin.sym} 580 160 0 0 {name=l106 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 620 190 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 160 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MSP1 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l109 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 580 320 0 0 {name=l110 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 290 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 320 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MP2B[9:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l113 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 580 480 0 0 {name=l114 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 450 0 0 {name=l115 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 620 480 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 0 0 0 {name=MSP3 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 30 0 0 {name=l117 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 840 0 0 0 {name=l118 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 880 -30 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 160 0 0 {name=MP3B[3:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 190 0 0 {name=l121 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 840 160 0 0 {name=l122 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 880 130 0 0 {name=l123 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 880 160 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 320 0 0 {name=MN4B[3:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 290 0 0 {name=l125 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 840 320 0 0 {name=l126 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 880 350 0 0 {name=l127 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 880 320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 480 0 0 {name=MSN3 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 450 0 0 {name=l129 sig_type=std_logic lab=nb3}
C {devices/lab_pin.sym} 840 480 0 0 {name=l130 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 880 510 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 480 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=MSP2 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l133 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l134 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 160 0 0 {name=MP5B[11:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 190 0 0 {name=l137 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l138 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l139 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 320 0 0 {name=MNYB[11:0] L=16 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 0 {name=l141 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 1100 320 0 0 {name=l142 sig_type=std_logic lab=VY}
C {devices/lab_pin.sym} 1140 350 0 0 {name=l143 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1140 320 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1120 480 0 0 {name=MSN2 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 450 0 0 {name=l145 sig_type=std_logic lab=nb2}
C {devices/lab_pin.sym} 1100 480 0 0 {name=l146 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1140 510 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1140 480 0 0 {name=l148 sig_type=std_logic lab=VSS}
