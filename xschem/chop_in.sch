v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_in: input chopper, 4 transmission gates. CH = 0: AP = INP, AN = INN; CH = 1: AP = INN, AN = INP; RST = 1: AP = AN} -400 -360 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=CH}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=CHB}
C {devices/ipin.sym} -400 -300 0 0 {name=p9 lab=RST}
C {devices/ipin.sym} -400 -280 0 0 {name=p10 lab=RSTB}
C {devices/opin.sym} -400 -120 0 0 {name=p5 lab=AP}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=AN}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -60 0 0 {name=p8 lab=VSS}
T {Switches low-Vt and wide (design review DR-31): at ss_1v71_m40 a standard-Vt gate at the 0.9 V common mode has} -400 -346 0 0 0.22 0.22 {}
T {both devices near threshold (23 kohm for nfet 6 / pfet 18); nfet_01v8_lvt 24/0.15 with pfet_01v8_lvt 72/0.35 (its} -400 -330 0 0 0.22 0.22 {}
T {minimum length) stays under 250 ohm from 0.42 to 1.38 V at every corner (tt 115, ss_1v71_m40 246, ff_1v89_125 91 ohm} -400 -314 0 0 0.22 0.22 {}
T {at most, 1 mV across, operating point). With the 1 kohm source VXP - VXN settles with tau = (1k + R_on) C of 2.6 to} -400 -298 0 0 0.22 0.22 {}
T {3.8 ns at 0.1 to 0.9 FS (avx bench, three corners) against the 3.9 ns (8 tau in the 31 ns guard) that DR-2 asks. The} -400 -282 0 0 0.22 0.22 {}
T {pfet is 3x the nfet for its lower mobility and longer L, so the two conduct alike at the common mode. Wider buys} -400 -266 0 0 0.22 0.22 {}
T {nothing: 1.5x and 2x these widths gave the same tau at ss_1v71_m40 (1 kohm and the node capacitance set it).} -400 -250 0 0 0.22 0.22 {}
T {Charge injection: the four gates are identical and driven by one local line pair, so at every CH edge each of} -400 -234 0 0 0.22 0.22 {}
T {AP and AN has one gate turning off and one turning on with the same devices and edges: the charges they release} -400 -218 0 0 0.22 0.22 {}
T {and take are equal on both sides (common mode), and what differs (the two input levels) settles through the} -400 -202 0 0 0.22 0.22 {}
T {source with the same tau, since the input stays connected for the whole half period.} -400 -186 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=MPD1 L=0.15 W=12 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 430 0 0 {name=l_MPD1_d sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} -320 400 0 0 {name=l_MPD1_g sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} -280 370 0 0 {name=l_MPD1_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 400 0 0 {name=l_MPD1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 560 0 0 {name=MND1 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 0 {name=l_MND1_d sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} -320 560 0 0 {name=l_MND1_g sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} -280 590 0 0 {name=l_MND1_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -280 560 0 0 {name=l_MND1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPD2 L=0.15 W=12 nf=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MPD2_d sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MPD2_g sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MPD2_s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MPD2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MND2 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l_MND2_d sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} -20 560 0 0 {name=l_MND2_g sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 20 590 0 0 {name=l_MND2_s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 560 0 0 {name=l_MND2_b sig_type=std_logic lab=VSS}
T {Local line drivers: CHBL = NOT CH and CHL = NOT CHB, one inverter each, alike, so both lines have the same} 300 380 0 0 0.2 0.2 {}
T {edge and the same delay from the logic flop (one gate, about the delay of the DAC line gates). Each line} 300 396 0 0 0.2 0.2 {}
T {carries two nfet and two pfet switch gates, about 0.6 pF by estimate: nfet 6 / pfet 12 (pfet 2 fingers), edges of} 300 412 0 0 0.2 0.2 {}
T {about 0.5 ns at ss_1v71_m40 by estimate; CH and CHB carry one inverter each (about 40 fF) instead of four gates.} 300 428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNS1 L=0.15 W=24 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MNS1_d sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MNS1_g sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MNS1_s sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MNS1_b sig_type=std_logic lab=VSS}
T {nfet lvt 24/0.15 (4 fingers)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MPS1 L=0.35 W=72 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l_MPS1_d sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l_MPS1_g sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MPS1_s sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 160 0 0 {name=l_MPS1_b sig_type=std_logic lab=VDD}
T {pfet lvt 72/0.35 (8 fingers), 3x the nfet} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MNS2 L=0.15 W=24 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l_MNS2_d sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l_MNS2_g sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} 280 30 0 0 {name=l_MNS2_s sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l_MNS2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 160 0 0 {name=MPS2 L=0.35 W=72 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l_MPS2_d sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 160 0 0 {name=l_MPS2_g sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} 280 130 0 0 {name=l_MPS2_s sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 160 0 0 {name=l_MPS2_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=MNX1 L=0.15 W=24 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l_MNX1_d sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l_MNX1_g sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} 540 30 0 0 {name=l_MNX1_s sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l_MNX1_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 160 0 0 {name=MPX1 L=0.35 W=72 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l_MPX1_d sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 160 0 0 {name=l_MPX1_g sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} 540 130 0 0 {name=l_MPX1_s sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 540 160 0 0 {name=l_MPX1_b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MNX2 L=0.15 W=24 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l_MNX2_d sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 0 0 0 {name=l_MNX2_g sig_type=std_logic lab=CHL}
C {devices/lab_pin.sym} 800 30 0 0 {name=l_MNX2_s sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 800 0 0 0 {name=l_MNX2_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 160 0 0 {name=MPX2 L=0.35 W=72 nf=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l_MPX2_d sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 160 0 0 {name=l_MPX2_g sig_type=std_logic lab=CHBL}
C {devices/lab_pin.sym} 800 130 0 0 {name=l_MPX2_s sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 800 160 0 0 {name=l_MPX2_b sig_type=std_logic lab=VDD}
T {straight gates S1, S2 on while CH = 0 (nfet gate CHBL high); crossed gates X1, X2 on while CH = 1} 0 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MNR L=0.15 W=40 nf=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l_MNR_d sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l_MNR_g sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l_MNR_s sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_MNR_b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MPR L=0.35 W=120 nf=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l_MPR_d sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l_MPR_g sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l_MPR_s sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l_MPR_b sig_type=std_logic lab=VDD}
T {Reset short: AP = AN while RST = 1, so the summing nodes are parked (cnet) with zero differential input} 1090 -20 0 0 0.2 0.2 {}
T {against the DAC's mid-scale reset code; a release with a large input stored that error as an offset on VX} 1090 -4 0 0 0.2 0.2 {}
T {that only R_b*C_tot (about 23 us) removes. The chopper gates stay on in reset, so the short works against} 1090 12 0 0 0.2 0.2 {}
T {the 1 kohm sources through them: low-Vt nfet 40/0.15 with pfet 120/0.35 (at most 146 ohm at ss_1v71_m40,} 1090 28 0 0 0.2 0.2 {}
T {69 at tt, 54 at ff_1v89_125) leave AP - AN at 2.2 / 5.1 / 1.8% of a -90% FS input at tt / ss_1v71_m40 /} 1090 44 0 0 0.2 0.2 {}
T {ff_1v89_125 (operating point; the standard-Vt 20/60 short left 6.2 / 4.9 / 3.6%). A standard-Vt short barely} 1090 60 0 0 0.2 0.2 {}
T {conducts at the 0.9 V common mode at ss_1v71_m40 (DR-31). Its charge splits evenly to AP and AN.} 1090 76 0 0 0.2 0.2 {}
