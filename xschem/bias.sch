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
