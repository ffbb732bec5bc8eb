v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=O1P}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=O1N}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=RSTB}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=PD[4:0]}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
T {cco1: N = 5 pair of current-starved rings biased only by the currents entering O1P (ring A) and O1N (ring B); PD_k = TA_k XOR TB_k. Ring A is gated at stage 0 and ring B at stage 3, so that on release of RSTB ring B starts behind ring A (DR-7). RST is not used inside.} -400 -500 0 0 0.30 0.30 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDA[7:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA[4:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l5 sig_type=std_logic lab=ncA[4:0]}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 220 230 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {Diode of 8 units and one starving unit a stage: each stage sinks I/8. Long L, Vov about 0.2 V: O1P stays 0.55 to 0.85 V and gm/Id stays low for matching} -100 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MFA[1:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l9 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 420 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPDA[1:0] W=1.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l13 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 620 170 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 200 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPSA[4:0] W=1.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l17 sig_type=std_logic lab=pcA[4:0]}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 820 170 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {PMOS starving: 2 NMOS units (gates on the diode) feed a PMOS diode of 2 units; one PMOS unit a stage, so rise and fall are both starved at I/8 and the taps sit evenly in phase} 300 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA[3:0] W=2 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l21 sig_type=std_logic lab=cA[1],cA[2],cA[3],cA[4]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=cA[0],cA[1],cA[2],cA[3]}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=pcA[1],pcA[2],pcA[3],pcA[4]}
C {devices/lab_pin.sym} 20 400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MIA[3:0] W=1 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=cA[1],cA[2],cA[3],cA[4]}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 sig_type=std_logic lab=cA[0],cA[1],cA[2],cA[3]}
C {devices/lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=ncA[1],ncA[2],ncA[3],ncA[4]}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Inverters: their gates are the stage load, f = I_st/(N C VDD); L sets C for the frequency} -100 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPGA W=2 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l29 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=cA[4]}
C {devices/lab_pin.sym} 20 570 0 0 {name=l31 sig_type=std_logic lab=pcA[0]}
C {devices/lab_pin.sym} 20 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPRA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l33 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 570 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIGA W=1 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l37 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} 380 600 0 0 {name=l38 sig_type=std_logic lab=cA[4]}
C {devices/lab_pin.sym} 420 630 0 0 {name=l39 sig_type=std_logic lab=gcA}
C {devices/lab_pin.sym} 420 600 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNRA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l41 sig_type=std_logic lab=gcA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 630 0 0 {name=l43 sig_type=std_logic lab=ncA[0]}
C {devices/lab_pin.sym} 620 600 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {Stage 0 is a NAND with RSTB: reset holds it high and stops the ring; the series switch is wide so that it adds little to the stage} -100 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRPA[4:0] W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l45 sig_type=std_logic lab=rcA[4:0]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l46 sig_type=std_logic lab=cA[4:0]}
C {devices/lab_pin.sym} 20 770 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MRNA[4:0] W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l49 sig_type=std_logic lab=rcA[4:0]}
C {devices/lab_pin.sym} 180 800 0 0 {name=l50 sig_type=std_logic lab=cA[4:0]}
C {devices/lab_pin.sym} 220 830 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MTPA[4:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l53 sig_type=std_logic lab=tA[4:0]}
C {devices/lab_pin.sym} 380 800 0 0 {name=l54 sig_type=std_logic lab=rcA[4:0]}
C {devices/lab_pin.sym} 420 770 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTNA[4:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l57 sig_type=std_logic lab=tA[4:0]}
C {devices/lab_pin.sym} 580 800 0 0 {name=l58 sig_type=std_logic lab=rcA[4:0]}
C {devices/lab_pin.sym} 620 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {Restorers: a weak long inverter (little crowbar on the slow starved edges) and a minimum inverter that gives full-swing VDD logic levels} -100 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDB[7:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l61 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l62 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MNB[4:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l65 sig_type=std_logic lab=ncB[4:0]}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l66 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Diode of 8 units and one starving unit a stage: each stage sinks I/8. Long L, Vov about 0.2 V: O1N stays 0.55 to 0.85 V and gm/Id stays low for matching} -100 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MFB[1:0] W=1 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l69 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l70 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPDB[1:0] W=1.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l73 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l74 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPSB[4:0] W=1.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l77 sig_type=std_logic lab=pcB[4:0]}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l78 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {PMOS starving: 2 NMOS units (gates on the diode) feed a PMOS diode of 2 units; one PMOS unit a stage, so rise and fall are both starved at I/8 and the taps sit evenly in phase} 300 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPB[3:0] W=2 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l81 sig_type=std_logic lab=cB[0],cB[1],cB[2],cB[4]}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 sig_type=std_logic lab=cB[4],cB[0],cB[1],cB[3]}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l83 sig_type=std_logic lab=pcB[0],pcB[1],pcB[2],pcB[4]}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MIB[3:0] W=1 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l85 sig_type=std_logic lab=cB[0],cB[1],cB[2],cB[4]}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l86 sig_type=std_logic lab=cB[4],cB[0],cB[1],cB[3]}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l87 sig_type=std_logic lab=ncB[0],ncB[1],ncB[2],ncB[4]}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {Inverters: their gates are the stage load, f = I_st/(N C VDD); L sets C for the frequency} -100 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPGB W=2 L=0.55 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l89 sig_type=std_logic lab=cB[3]}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l90 sig_type=std_logic lab=cB[2]}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l91 sig_type=std_logic lab=pcB[3]}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPRB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l93 sig_type=std_logic lab=cB[3]}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l94 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MIGB W=1 L=0.55 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l97 sig_type=std_logic lab=cB[3]}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l98 sig_type=std_logic lab=cB[2]}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l99 sig_type=std_logic lab=gcB}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNRB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l101 sig_type=std_logic lab=gcB}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l102 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l103 sig_type=std_logic lab=ncB[3]}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Stage 3 is a NAND with RSTB: reset holds it high and stops the ring; the series switch is wide so that it adds little to the stage} -100 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MRPB[4:0] W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l105 sig_type=std_logic lab=rcB[4:0]}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l106 sig_type=std_logic lab=cB[4:0]}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MRNB[4:0] W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l109 sig_type=std_logic lab=rcB[4:0]}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l110 sig_type=std_logic lab=cB[4:0]}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MTPB[4:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l113 sig_type=std_logic lab=tB[4:0]}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l114 sig_type=std_logic lab=rcB[4:0]}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MTNB[4:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l117 sig_type=std_logic lab=tB[4:0]}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l118 sig_type=std_logic lab=rcB[4:0]}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Restorers: a weak long inverter (little crowbar on the slow starved edges) and a minimum inverter that gives full-swing VDD logic levels} -100 2060 0 0 0.25 0.25 {}
C {sky130_stdcells/xor2_1.sym} 1400 0 0 0 {name=x1[4:0] VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1340 -20 0 0 {name=l121 sig_type=std_logic lab=tA[4:0]}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l122 sig_type=std_logic lab=tB[4:0]}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l123 sig_type=std_logic lab=PD[4:0]}
T {Phase detectors: kit standard XOR2 cells, full-swing PD} 1300 60 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 200 0 0 {name=Cw_PD[4:0] m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l124 sig_type=std_logic lab=PD[4:0]}
C {devices/lab_pin.sym} 1400 230 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {Estimated PD wire loads to the steering cells} 1350 260 0 0 0.25 0.25 {}
