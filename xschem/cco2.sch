v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=O2P}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=O2N}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=TA[14:0]}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=TB[14:0]}
C {devices/iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
T {cco2: two matched 15-stage current-starved rings. Ring A current = its VBP source + I(O2P), into a diode NMOS on O2P that the starving devices mirror (O2N likewise for ring B). RST is not used inside (RSTB alone gates stage 0); every matched device is its own instance.} -400 -500 0 0 0.30 0.30 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSA0[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=SA0[29:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MSA1[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=SA1[29:0]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=SA0[29:0]}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {Ring A own source: 30 stacks of 3 VBP units in series (W=2 L=4, 1 uA alone), I = 10 uA. Each stack is a third of a unit at the unit's overdrive, so the 90 units match as their area: 0.19% (1 sigma) of ring current, a fifth of the pair's frequency mismatch; 20 stacks of 2 gave 0.31%, the second largest term} -100 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MSA2[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=lsA1 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 380 0 0 0 {name=lsA2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 -30 0 0 {name=lsA3 sig_type=std_logic lab=SA1[29:0]}
C {devices/lab_pin.sym} 420 0 0 0 {name=lsA4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDA[3:0] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MNA[14:1] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 sig_type=std_logic lab=ncA[14:1]}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {Diode of 4 units and one starving unit a stage: each stage sinks I/4. Long L, Vov about 0.2 V: O2P stays 0.55 to 0.85 V and gm/Id stays low for matching. The diode's 4 units are the largest term of the pair's mismatch (half its variance: 0.45% of f a ring); more diode area at this overdrive raises O2P's time constant (C/gm, the loop's O2 lag) as much as it lowers the variance} -100 260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MFA[3:0] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l17 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 380 200 0 0 {name=l18 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 420 230 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 200 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPDA[3:0] W=6 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 620 170 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPSA[14:0] W=6 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 230 0 0 {name=l25 sig_type=std_logic lab=pcA[14:0]}
C {devices/lab_pin.sym} 780 200 0 0 {name=l26 sig_type=std_logic lab=vpcA}
C {devices/lab_pin.sym} 820 170 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {PMOS starving: 4 NMOS units (gates on the diode) feed a PMOS diode of 4 units (I in all); one PMOS unit a stage, so rise and fall are both starved at I/4 and the taps sit evenly in phase. 4 units, not 2, at the same overdrive: the pfet path's mirror error falls by sqrt(2) (MF and MPD were 15% of the pair's mismatch variance) and the vpc node settles about twice as fast (twice the diode gm for 19 gates, not 17)} 300 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPA[13:0] W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=cA[1],cA[2],cA[3],cA[4],cA[5],cA[6],cA[7],cA[8],cA[9],cA[10],cA[11],cA[12],cA[13],cA[14]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=cA[0],cA[1],cA[2],cA[3],cA[4],cA[5],cA[6],cA[7],cA[8],cA[9],cA[10],cA[11],cA[12],cA[13]}
C {devices/lab_pin.sym} 20 370 0 0 {name=l31 sig_type=std_logic lab=pmA[1],pmA[2],pmA[3],pmA[4],pmA[5],pmA[6],pmA[7],pmA[8],pmA[9],pmA[10],pmA[11],pmA[12],pmA[13],pmA[14]}
C {devices/lab_pin.sym} 20 400 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MIA[13:0] W=1.6 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l33 sig_type=std_logic lab=cA[1],cA[2],cA[3],cA[4],cA[5],cA[6],cA[7],cA[8],cA[9],cA[10],cA[11],cA[12],cA[13],cA[14]}
C {devices/lab_pin.sym} 180 400 0 0 {name=l34 sig_type=std_logic lab=cA[0],cA[1],cA[2],cA[3],cA[4],cA[5],cA[6],cA[7],cA[8],cA[9],cA[10],cA[11],cA[12],cA[13]}
C {devices/lab_pin.sym} 220 430 0 0 {name=l35 sig_type=std_logic lab=ncA[1],ncA[2],ncA[3],ncA[4],ncA[5],ncA[6],ncA[7],ncA[8],ncA[9],ncA[10],ncA[11],ncA[12],ncA[13],ncA[14]}
C {devices/lab_pin.sym} 220 400 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Ring inverters W=2/1.6, L=0.2: their gates, the restorer's and the drawn wire (Cw_S, Cw_R) are the stage load, f = I_st/(N C VDD): about 8.7 MHz at 10 uA. The pull-up sits under a break-before-make switch (MPE), so a stage switches at the nfet's turn-on on both edges at every corner} -100 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPGA W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l37 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=cA[14]}
C {devices/lab_pin.sym} 20 570 0 0 {name=l39 sig_type=std_logic lab=pmA[0]}
C {devices/lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MPRA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 630 0 0 {name=l41 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 570 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 600 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MIGA W=1.6 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=cA[0]}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=cA[14]}
C {devices/lab_pin.sym} 420 630 0 0 {name=l47 sig_type=std_logic lab=ncA[0]}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MNRA W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l49 sig_type=std_logic lab=gsA}
C {devices/lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {Stage 0 is a NAND with RSTB: reset holds it high and stops the ring. The series switch sits under the starving unit MN0 (W=1.6 L=0.15, about 1 mV), so stage 0 has no extra precharged node between inverter and starving device (that node made its falling edge 0.8 ns fast)} -100 660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MRPA[14:0] W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l53 sig_type=std_logic lab=rcA[14:0]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l54 sig_type=std_logic lab=cA[14:0]}
C {devices/lab_pin.sym} 20 770 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MRNA[14:0] W=0.9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l57 sig_type=std_logic lab=rcA[14:0]}
C {devices/lab_pin.sym} 180 800 0 0 {name=l58 sig_type=std_logic lab=cA[14:0]}
C {devices/lab_pin.sym} 220 830 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MTPA[14:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 830 0 0 {name=l61 sig_type=std_logic lab=TA[14:0]}
C {devices/lab_pin.sym} 380 800 0 0 {name=l62 sig_type=std_logic lab=rcA[14:0]}
C {devices/lab_pin.sym} 420 770 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 800 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MTNA[14:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l65 sig_type=std_logic lab=TA[14:0]}
C {devices/lab_pin.sym} 580 800 0 0 {name=l66 sig_type=std_logic lab=rcA[14:0]}
C {devices/lab_pin.sym} 620 830 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {Restorers: a weak low-Vt pfet (W=0.42 L=0.5) over an nfet (W=0.9 L=0.3): its threshold follows the stages' nfet turn-on at about half slope, where rising and falling taps are evenly spaced at every corner (0.79 to 1.22 of T2/30 extracted); the pfet's long L keeps the through-current small and the nfet's short one its gate load; then a minimum inverter to full-swing logic} -100 860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSB0[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l69 sig_type=std_logic lab=SB0[29:0]}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l70 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1200 0 0 {name=MSB1[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l73 sig_type=std_logic lab=SB1[29:0]}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l74 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l75 sig_type=std_logic lab=SB0[29:0]}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {Ring B own source: 30 stacks of 3 VBP units in series (W=2 L=4, 1 uA alone), I = 10 uA. Each stack is a third of a unit at the unit's overdrive, so the 90 units match as their area: 0.19% (1 sigma) of ring current, a fifth of the pair's frequency mismatch; 20 stacks of 2 gave 0.31%, the second largest term} -100 1080 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MSB2[29:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=lsB1 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 380 1200 0 0 {name=lsB2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 420 1170 0 0 {name=lsB3 sig_type=std_logic lab=SB1[29:0]}
C {devices/lab_pin.sym} 420 1200 0 0 {name=lsB4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MDB[3:0] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l77 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l78 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1400 0 0 {name=MNB[14:1] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l81 sig_type=std_logic lab=ncB[14:1]}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l82 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {Diode of 4 units and one starving unit a stage: each stage sinks I/4. Long L, Vov about 0.2 V: O2N stays 0.55 to 0.85 V and gm/Id stays low for matching (as ring A: the diode is the largest mismatch term, held at 4 units for O2N's time constant)} -100 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MFB[3:0] W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l85 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l86 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=MPDB[3:0] W=6 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l89 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l90 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MPSB[14:0] W=6 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l93 sig_type=std_logic lab=pcB[14:0]}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l94 sig_type=std_logic lab=vpcB}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {PMOS starving: 4 NMOS units (gates on the diode) feed a PMOS diode of 4 units (I in all); one PMOS unit a stage, so rise and fall are both starved at I/4 and the taps sit evenly in phase. 4 units, not 2, at the same overdrive: the pfet path's mirror error falls by sqrt(2) (MF and MPD were 15% of the pair's mismatch variance) and the vpc node settles about twice as fast (twice the diode gm for 19 gates, not 17)} 300 1500 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MPB[13:0] W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l97 sig_type=std_logic lab=cB[1],cB[2],cB[3],cB[4],cB[5],cB[6],cB[7],cB[8],cB[9],cB[10],cB[11],cB[12],cB[13],cB[14]}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l98 sig_type=std_logic lab=cB[0],cB[1],cB[2],cB[3],cB[4],cB[5],cB[6],cB[7],cB[8],cB[9],cB[10],cB[11],cB[12],cB[13]}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l99 sig_type=std_logic lab=pmB[1],pmB[2],pmB[3],pmB[4],pmB[5],pmB[6],pmB[7],pmB[8],pmB[9],pmB[10],pmB[11],pmB[12],pmB[13],pmB[14]}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1600 0 0 {name=MIB[13:0] W=1.6 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1570 0 0 {name=l101 sig_type=std_logic lab=cB[1],cB[2],cB[3],cB[4],cB[5],cB[6],cB[7],cB[8],cB[9],cB[10],cB[11],cB[12],cB[13],cB[14]}
C {devices/lab_pin.sym} 180 1600 0 0 {name=l102 sig_type=std_logic lab=cB[0],cB[1],cB[2],cB[3],cB[4],cB[5],cB[6],cB[7],cB[8],cB[9],cB[10],cB[11],cB[12],cB[13]}
C {devices/lab_pin.sym} 220 1630 0 0 {name=l103 sig_type=std_logic lab=ncB[1],ncB[2],ncB[3],ncB[4],ncB[5],ncB[6],ncB[7],ncB[8],ncB[9],ncB[10],ncB[11],ncB[12],ncB[13],ncB[14]}
C {devices/lab_pin.sym} 220 1600 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {Ring inverters W=2/1.6, L=0.2: their gates, the restorer's and the drawn wire (Cw_S, Cw_R) are the stage load, f = I_st/(N C VDD): about 8.7 MHz at 10 uA. The pull-up sits under a break-before-make switch (MPE), so a stage switches at the nfet's turn-on on both edges at every corner} -100 1660 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPGB W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l105 sig_type=std_logic lab=cB[0]}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l106 sig_type=std_logic lab=cB[14]}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l107 sig_type=std_logic lab=pmB[0]}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=MPRB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l109 sig_type=std_logic lab=cB[0]}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l110 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=MIGB W=1.6 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l113 sig_type=std_logic lab=cB[0]}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l114 sig_type=std_logic lab=cB[14]}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l115 sig_type=std_logic lab=ncB[0]}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MNRB W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l117 sig_type=std_logic lab=gsB}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l118 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {Stage 0 is a NAND with RSTB: reset holds it high and stops the ring. The series switch sits under the starving unit MN0 (W=1.6 L=0.15, about 1 mV), so stage 0 has no extra precharged node between inverter and starving device (that node made its falling edge 0.8 ns fast)} -100 1860 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MRPB[14:0] W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l121 sig_type=std_logic lab=rcB[14:0]}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l122 sig_type=std_logic lab=cB[14:0]}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MRNB[14:0] W=0.9 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l125 sig_type=std_logic lab=rcB[14:0]}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l126 sig_type=std_logic lab=cB[14:0]}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MTPB[14:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l129 sig_type=std_logic lab=TB[14:0]}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l130 sig_type=std_logic lab=rcB[14:0]}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MTNB[14:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l133 sig_type=std_logic lab=TB[14:0]}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l134 sig_type=std_logic lab=rcB[14:0]}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {Restorers: a weak low-Vt pfet (W=0.42 L=0.5) over an nfet (W=0.9 L=0.3): its threshold follows the stages' nfet turn-on at about half slope, where rising and falling taps are evenly spaced at every corner (0.79 to 1.22 of T2/30 extracted); the pfet's long L keeps the through-current small and the nfet's short one its gate load; then a minimum inverter to full-swing logic} -100 2060 0 0 0.25 0.25 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cw_TA[14:0] m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l137 sig_type=std_logic lab=TA[14:0]}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1600 0 0 0 {name=Cw_TB[14:0] m=1 value=15f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l139 sig_type=std_logic lab=TB[14:0]}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Estimated tap wire loads to the detector logic} 1350 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MNA0 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l141 sig_type=std_logic lab=ncA[0]}
C {devices/lab_pin.sym} 780 600 0 0 {name=l142 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 820 630 0 0 {name=l143 sig_type=std_logic lab=gsA}
C {devices/lab_pin.sym} 820 600 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MNB0 W=3 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l145 sig_type=std_logic lab=ncB[0]}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l146 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l147 sig_type=std_logic lab=gsB}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPEA[14:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 0 {name=lbeA1 sig_type=std_logic lab=pmA[14:0]}
C {devices/lab_pin.sym} 980 400 0 0 {name=lbeA2 sig_type=std_logic lab=TA[11],TA[10],TA[9],TA[8],TA[7],TA[6],TA[5],TA[4],TA[3],TA[2],TA[1],TA[0],TA[14],TA[13],TA[12]}
C {devices/lab_pin.sym} 1020 370 0 0 {name=lbeA3 sig_type=std_logic lab=pcA[14:0]}
C {devices/lab_pin.sym} 1020 400 0 0 {name=lbeA4 sig_type=std_logic lab=VDD}
T {Break-before-make: stage k's pull-up is cut by tap k-3, which rises two stage delays before the stage's input does, so the falling edge never fights the starved pull-up; the rising edge still waits for the nfet to let go, so both edges switch at the nfet's turn-on and the period stays N C VDD / I_st over the corners (without it a fight on both edges made ff_1v89_125 33% slower)} 950 470 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPXA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 0 {name=lbxA1 sig_type=std_logic lab=pmA[2]}
C {devices/lab_pin.sym} 1180 400 0 0 {name=lbxA2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1220 370 0 0 {name=lbxA3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 400 0 0 {name=lbxA4 sig_type=std_logic lab=VDD}
T {In reset the ring parks with tap 14 high, which would leave stage 2 without a pull-up: MPX ties its pull-up to VDD while RSTB is low, so every node has a defined level at release} 1150 540 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 0 0 0 {name=Cw_SA[14:0] m=1 value=4.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=lbwA1 sig_type=std_logic lab=cA[14:0]}
C {devices/lab_pin.sym} 1800 30 0 0 {name=lbwA2 sig_type=std_logic lab=VSS}
T {Drawn wire on each stage node: the extracted slice puts 6.5 fF on it (mean of 15 stages): 1.2 fF to its own restorer's output beside it (Cw_R), 2.1 fF to the supplies, 1.9 fF to the neighbouring stage nodes, 1.0 fF to its own pm and nc nodes and 0.3 fF to taps. Those 5.3 fF act as 4.5 fF to VSS (Cw_S), as the nodes they couple to move partly with the stage node: with both the schematic gives the extracted pair's f2 at tt within 0.5% (5.3 fF to VSS reads 6.5% slow). Both dropped once the drawing is extracted} 1750 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MPEB[14:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=lbeB1 sig_type=std_logic lab=pmB[14:0]}
C {devices/lab_pin.sym} 980 1600 0 0 {name=lbeB2 sig_type=std_logic lab=TB[11],TB[10],TB[9],TB[8],TB[7],TB[6],TB[5],TB[4],TB[3],TB[2],TB[1],TB[0],TB[14],TB[13],TB[12]}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=lbeB3 sig_type=std_logic lab=pcB[14:0]}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=lbeB4 sig_type=std_logic lab=VDD}
T {Break-before-make: stage k's pull-up is cut by tap k-3, which rises two stage delays before the stage's input does, so the falling edge never fights the starved pull-up; the rising edge still waits for the nfet to let go, so both edges switch at the nfet's turn-on and the period stays N C VDD / I_st over the corners (without it a fight on both edges made ff_1v89_125 33% slower)} 950 1670 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=MPXB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=lbxB1 sig_type=std_logic lab=pmB[2]}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=lbxB2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=lbxB3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=lbxB4 sig_type=std_logic lab=VDD}
T {In reset the ring parks with tap 14 high, which would leave stage 2 without a pull-up: MPX ties its pull-up to VDD while RSTB is low, so every node has a defined level at release} 1150 1740 0 0 0.25 0.25 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_SB[14:0] m=1 value=4.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=lbwB1 sig_type=std_logic lab=cB[14:0]}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=lbwB2 sig_type=std_logic lab=VSS}
T {Drawn wire on each stage node: the extracted slice puts 6.5 fF on it (mean of 15 stages): 1.2 fF to its own restorer's output beside it (Cw_R), 2.1 fF to the supplies, 1.9 fF to the neighbouring stage nodes, 1.0 fF to its own pm and nc nodes and 0.3 fF to taps. Those 5.3 fF act as 4.5 fF to VSS (Cw_S), as the nodes they couple to move partly with the stage node: with both the schematic gives the extracted pair's f2 at tt within 0.5% (5.3 fF to VSS reads 6.5% slow). Both dropped once the drawing is extracted} 1750 1260 0 0 0.25 0.25 {}
C {devices/capa.sym} 2000 0 0 0 {name=Cw_RA[14:0] m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=lbrA1 sig_type=std_logic lab=cA[14:0]}
C {devices/lab_pin.sym} 2000 30 0 0 {name=lbrA2 sig_type=std_logic lab=rcA[14:0]}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw_RB[14:0] m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=lbrB1 sig_type=std_logic lab=cB[14:0]}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=lbrB2 sig_type=std_logic lab=rcB[14:0]}
