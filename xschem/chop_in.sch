v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_in: input chopper, 4 transmission gates. CH = 0: AP = INP, AN = INN; CH = 1: AP = INN, AN = INP; RST = 1: AP = AN} -400 -260 0 0 0.5 0.5 {}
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
T {All four gates identical (same W, same gate drive), so the charge each injects into AP and AN matches.} -400 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNS1 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {nfet W=6: with the pfet, R_on below 500 ohm over 0.45 to 1.35 V} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPS1 L=0.15 W=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {pfet W=18 (3x the nfet for the lower hole mobility)} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNS2 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l9 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 0 0 0 {name=l10 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 280 30 0 0 {name=l11 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MPS2 L=0.15 W=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 240 160 0 0 {name=l14 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 280 130 0 0 {name=l15 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 280 160 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNX1 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l17 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 0 0 0 {name=l18 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 540 30 0 0 {name=l19 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 540 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MPX1 L=0.15 W=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l21 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 160 0 0 {name=l22 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 540 130 0 0 {name=l23 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 540 160 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNX2 L=0.15 W=6 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 0 0 0 {name=l26 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 800 30 0 0 {name=l27 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 800 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MPX2 L=0.15 W=18 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l29 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 760 160 0 0 {name=l30 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 800 130 0 0 {name=l31 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 800 160 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MNR L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=MPR L=0.15 W=60 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l33 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l35 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {Reset short: AP = AN while RST = 1, so the summing nodes are parked (cnet) with zero differential input} 1090 -20 0 0 0.2 0.2 {}
T {against the DAC's mid-scale reset code; a release with a large input stored that error as an offset on VX} 1090 -5 0 0 0.2 0.2 {}
T {that only R_b*C_tot (about 23 us) removes. W=20 and W=60 (about 60 ohm) against the 1 kohm sources and the chopper gates, which stay on in reset: AP - AN is left at about 3% of the input; its charge splits evenly to AP and AN.} 1090 10 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l37 sig_type=std_logic lab=AN}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l39 sig_type=std_logic lab=AP}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l40 sig_type=std_logic lab=VDD}
