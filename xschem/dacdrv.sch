v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dacdrv: 36 inverters on VREF drive the DAC bottom plates. BP_k = VREF when DP_k = 0 (inverting)} -400 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=DP[17:0]}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=DN[17:0]}
C {devices/opin.sym} -400 -160 0 0 {name=p3 lab=BP[17:0]}
C {devices/opin.sym} -400 -140 0 0 {name=p4 lab=BN[17:0]}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VREF}
C {devices/iopin.sym} -400 -100 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -80 0 0 {name=p7 lab=VSS}
T {pfet source and n-well on VREF (1.2 V); inputs swing 0 to VDD, so a high input turns the pfet fully off (Vgs = +0.6 V).} -400 -230 0 0 0.25 0.25 {}
T {Sizes scale with the load (1, 16, 32, 64 units of 20 fF plus wiring): tau well below 0.3 ns, settled within 1 to 2 ns.} -400 -215 0 0 0.25 0.25 {}
T {pfet/nfet width ratio 2.5 sets equal rise and fall delay with 1.2 V on the pfet and 1.8 V on the nfet gate.} -400 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNPU[14:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=BP[14:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=DP[14:0]}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {unary lines: 1 unit: nfet W=0.42} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MPPU[14:0] L=0.15 W=1.05 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=BP[14:0]}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=DP[14:0]}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=VREF}
T {pfet W=1.05} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNP15 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 sig_type=std_logic lab=BP[15]}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=DP[15]}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {16 units: nfet W=2} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPP15 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=BP[15]}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=DP[15]}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=VREF}
T {pfet W=5} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MNP16 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l17 sig_type=std_logic lab=BP[16]}
C {devices/lab_pin.sym} 240 0 0 0 {name=l18 sig_type=std_logic lab=DP[16]}
C {devices/lab_pin.sym} 280 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {32 units: nfet W=4} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 160 0 0 {name=MPP16 L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 190 0 0 {name=l21 sig_type=std_logic lab=BP[16]}
C {devices/lab_pin.sym} 240 160 0 0 {name=l22 sig_type=std_logic lab=DP[16]}
C {devices/lab_pin.sym} 280 130 0 0 {name=l23 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 160 0 0 {name=l24 sig_type=std_logic lab=VREF}
T {pfet W=10} 310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MNP17 L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l25 sig_type=std_logic lab=BP[17]}
C {devices/lab_pin.sym} 240 320 0 0 {name=l26 sig_type=std_logic lab=DP[17]}
C {devices/lab_pin.sym} 280 350 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 320 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {64 units: nfet W=8} 310 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 480 0 0 {name=MPP17 L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 510 0 0 {name=l29 sig_type=std_logic lab=BP[17]}
C {devices/lab_pin.sym} 240 480 0 0 {name=l30 sig_type=std_logic lab=DP[17]}
C {devices/lab_pin.sym} 280 450 0 0 {name=l31 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 280 480 0 0 {name=l32 sig_type=std_logic lab=VREF}
T {pfet W=20} 310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNNU[14:0] L=0.15 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l33 sig_type=std_logic lab=BN[14:0]}
C {devices/lab_pin.sym} 500 0 0 0 {name=l34 sig_type=std_logic lab=DN[14:0]}
C {devices/lab_pin.sym} 540 30 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=MPNU[14:0] L=0.15 W=1.05 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l37 sig_type=std_logic lab=BN[14:0]}
C {devices/lab_pin.sym} 500 160 0 0 {name=l38 sig_type=std_logic lab=DN[14:0]}
C {devices/lab_pin.sym} 540 130 0 0 {name=l39 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 540 160 0 0 {name=l40 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=MNN15 L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 0 {name=l41 sig_type=std_logic lab=BN[15]}
C {devices/lab_pin.sym} 500 320 0 0 {name=l42 sig_type=std_logic lab=DN[15]}
C {devices/lab_pin.sym} 540 350 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MPN15 L=0.15 W=5 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 0 {name=l45 sig_type=std_logic lab=BN[15]}
C {devices/lab_pin.sym} 500 480 0 0 {name=l46 sig_type=std_logic lab=DN[15]}
C {devices/lab_pin.sym} 540 450 0 0 {name=l47 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 540 480 0 0 {name=l48 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNN16 L=0.15 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l49 sig_type=std_logic lab=BN[16]}
C {devices/lab_pin.sym} 760 0 0 0 {name=l50 sig_type=std_logic lab=DN[16]}
C {devices/lab_pin.sym} 800 30 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 160 0 0 {name=MPN16 L=0.15 W=10 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l53 sig_type=std_logic lab=BN[16]}
C {devices/lab_pin.sym} 760 160 0 0 {name=l54 sig_type=std_logic lab=DN[16]}
C {devices/lab_pin.sym} 800 130 0 0 {name=l55 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 160 0 0 {name=l56 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MNN17 L=0.15 W=8 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l57 sig_type=std_logic lab=BN[17]}
C {devices/lab_pin.sym} 760 320 0 0 {name=l58 sig_type=std_logic lab=DN[17]}
C {devices/lab_pin.sym} 800 350 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 800 320 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 780 480 0 0 {name=MPN17 L=0.15 W=20 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 0 {name=l61 sig_type=std_logic lab=BN[17]}
C {devices/lab_pin.sym} 760 480 0 0 {name=l62 sig_type=std_logic lab=DN[17]}
C {devices/lab_pin.sym} 800 450 0 0 {name=l63 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 800 480 0 0 {name=l64 sig_type=std_logic lab=VREF}
