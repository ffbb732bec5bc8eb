v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cnet: summing network, per side 240 input units and 15+16+32+64 DAC units of cap_mim_m3_1 (3 x 3 um, about 20 fF)} -400 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=AP}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=AN}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=BP[17:0]}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=BN[17:0]}
C {devices/iopin.sym} -400 -120 0 0 {name=p5 lab=VCMX}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=RST}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=VXP}
C {devices/opin.sym} -400 -60 0 0 {name=p8 lab=VXN}
C {devices/iopin.sym} -400 -40 0 0 {name=p9 lab=VSS}
T {MIM top plate (c0) on VXP/VXN, bottom plate (c1, metal3) on the driven nets AP/AN/BP/BN: the bottom plate's} -400 -230 0 0 0.25 0.25 {}
T {parasitic to substrate then loads the low-impedance drivers and not the summing node (no gain loss, no added kT/C).} -400 -215 0 0 0.25 0.25 {}
T {Each unit is its own instance (vector instances) so every unit gets its own mismatch draw.} -400 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CINP[239:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=AP}
T {C_in: 240 units = 4.8 pF} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=CDPU[14:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 sig_type=std_logic lab=BP[14:0]}
T {unary lines 0..14: one unit each} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 320 0 0 {name=CDP15[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 290 0 0 {name=l5 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 0 350 0 0 {name=l6 sig_type=std_logic lab=BP[15]}
T {line 15: 16 units} 50 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=CDP16[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 0 {name=l7 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 0 510 0 0 {name=l8 sig_type=std_logic lab=BP[16]}
T {line 16: 32 units} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=CDP17[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l9 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 260 30 0 0 {name=l10 sig_type=std_logic lab=BP[17]}
T {line 17: 64 units} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 260 160 0 0 {name=RBP W=0.35 L=400 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 130 0 0 {name=l11 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 260 190 0 0 {name=l12 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 240 160 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {R_b about 3 Mohm (0.35 x 400 um): 1/(2 pi R_b C_tot) about 7 kHz, far below f_CH = 2 MHz; its in-band noise comes from around f_CH} 310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MRP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l14 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 240 320 0 0 {name=l15 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 280 350 0 0 {name=l16 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 280 320 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {reset switch: parks VX at VCMX in reset (R_on a few kohm x 7.6 pF, tens of ns)} 310 300 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 480 0 0 {name=Cw_VXP value=100f m=1}
C {devices/lab_pin.sym} 260 450 0 0 {name=l18 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 260 510 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {wire-load estimate: about 1 mm of metal4 over the array} 310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 0 0 0 {name=CINN[239:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l20 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l21 sig_type=std_logic lab=AN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 160 0 0 {name=CDNU[14:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 130 0 0 {name=l22 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 520 190 0 0 {name=l23 sig_type=std_logic lab=BN[14:0]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 320 0 0 {name=CDN15[15:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 0 {name=l24 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 520 350 0 0 {name=l25 sig_type=std_logic lab=BN[15]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CDN16[31:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 450 0 0 {name=l26 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 520 510 0 0 {name=l27 sig_type=std_logic lab=BN[16]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CDN17[63:0] model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=l28 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 780 30 0 0 {name=l29 sig_type=std_logic lab=BN[17]}
C {sky130_fd_pr/res_xhigh_po.sym} 780 160 0 0 {name=RBN W=0.35 L=400 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 130 0 0 {name=l30 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 780 190 0 0 {name=l31 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 760 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 320 0 0 {name=MRN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l33 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 760 320 0 0 {name=l34 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 800 350 0 0 {name=l35 sig_type=std_logic lab=VCMX}
C {devices/lab_pin.sym} 800 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 780 480 0 0 {name=Cw_VXN value=100f m=1}
C {devices/lab_pin.sym} 780 450 0 0 {name=l37 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 780 510 0 0 {name=l38 sig_type=std_logic lab=VSS}
