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
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=PS[4:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {Five cells, each one VBP unit (W=2 L=4): I_pwm/5 = 1 uA a cell, I_pwm = 5 uA: about ±5 MHz of cco2 at the ends of the XOR range (loop model with each corner's block numbers: with gm's O2 bound at 12 uA, the step and ramp rows at tt and ss_1v71_m40)} -100 80 0 0 0.25 0.25 {}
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
