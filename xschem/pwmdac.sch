v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=PD[4:0]}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=VBP}
C {devices/opin.sym} -400 -320 0 0 {name=p3 lab=O2P}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=O2N}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MU0[4:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PM[4:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MU1[4:0] W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 0 {name=l41 sig_type=std_logic lab=PS[4:0]}
C {devices/lab_pin.sym} -20 150 0 0 {name=l42 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 120 0 0 {name=l43 sig_type=std_logic lab=PM[4:0]}
C {devices/lab_pin.sym} 20 150 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {Five cells, each a stack of two VBP units (W=2 L=4 twice: about half a unit's current, 0.5 uA): I_pwm = 2.5 uA. The guard no longer shorts O2P/O2N, so pwmdac now drives cco2 in both halves of the period, twice its earlier drive: the loop model with each corner's block numbers gives the step 3.58% FS and 73.2 dB at ss_1v71_m40 with 5 uA, 1.02% FS and 83.4 dB with 2.5 uA (as the earlier drive), 0.43 / 1.73% FS at tt / ff_1v89_125. Stacked units keep every cell and the balance unit alike.} -100 80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MSP[4:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l13 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=PDB[4:0]}
C {devices/lab_pin.sym} 20 270 0 0 {name=l15 sig_type=std_logic lab=PS[4:0]}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MSN[4:0] W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 330 0 0 {name=l17 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 sig_type=std_logic lab=PD[4:0]}
C {devices/lab_pin.sym} 220 270 0 0 {name=l19 sig_type=std_logic lab=PS[4:0]}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {Steering pair: PD_k = 1 sends the cell current into O2P (ring A of cco2), else into O2N} -100 380 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MIP[4:0] W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l21 sig_type=std_logic lab=PDB[4:0]}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=PD[4:0]}
C {devices/lab_pin.sym} 420 270 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MIN[4:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=PDB[4:0]}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 sig_type=std_logic lab=PD[4:0]}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {Local inverter for the complementary gate} 300 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MUX W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l29 sig_type=std_logic lab=PMX}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MUX1 W=2 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 0 {name=l45 sig_type=std_logic lab=PSX}
C {devices/lab_pin.sym} 780 150 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 120 0 0 {name=l47 sig_type=std_logic lab=PMX}
C {devices/lab_pin.sym} 820 150 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MSX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=PSX}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Balance unit (a stack of two units, as a cell): one more cell's current, always into O2P, so that the steered current nets to zero at XOR duty 0.4, the duty at which reset releases cco1 (its ring B parked at stage 3 starts 0.2 cycle from ring A: stage j of a 5-stage ring parks at j/10 plus a half cycle for odd j, so a quarter cycle is not on offer). The loop then starts at its zero-input balance instead of integrating cco1 by 0.05 cycle through the O1 path (zero_in deck, tt: code 61.9 on average at clocks 8 to 26, PD0 duty 0.38 to 0.40). Matched to the cells (same source and switch) so that the balance duty holds over corners; the range of the steered current becomes -0.8 to +1.2 I_pwm} 700 380 0 0 0.25 0.25 {}
