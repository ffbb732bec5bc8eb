v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm: PMOS transconductor with current-source loads ahead of the demodulator and guard} -400 -260 0 0 0.5 0.5 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=VXP}
C {devices/ipin.sym} -400 -180 0 0 {name=p2 lab=VXN}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=CH}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=CHB}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=GUARD}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=GUARDB}
C {devices/ipin.sym} -400 -80 0 0 {name=p7 lab=VBP}
C {devices/ipin.sym} -400 -60 0 0 {name=p8 lab=VBN}
C {devices/opin.sym} -400 -40 0 0 {name=p9 lab=O1P}
C {devices/opin.sym} -400 -20 0 0 {name=p10 lab=O1N}
C {devices/opin.sym} -400 0 0 0 {name=p11 lab=O2P}
C {devices/opin.sym} -400 20 0 0 {name=p12 lab=O2N}
C {devices/iopin.sym} -400 40 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -400 60 0 0 {name=p14 lab=VSS}
T {One wide pfet_01v8_lvt pair in weak inversion (low Vth: headroom at ss, 1.71 V, -40 C with VX at 0.5 V), split in two taps.} -400 -240 0 0 0.22 0.22 {}
T {O2 tap (MA): drains straight into nfet current sinks; about 0.14 mS to O2, a small positive DC into each O2 node.} -400 -228 0 0 0.22 0.22 {}
T {O1 tap (MC), the larger share: in the band the O1 path carries the loop's gain, so its input-referred noise is the row.} -400 -216 0 0 0.22 0.22 {}
T {It drains into a load of nfet diodes and cross-coupled nfets (3 and 2 units a side, voltage gain about 5); DA/DB drive a pfet_01v8_lvt} -400 -204 0 0 0.22 0.22 {}
T {limiter pair whose tail (about 1.2 uA) bounds I(O1P) - I(O1N) (DR-6); long pfet sources ahead of the demodulator add} -400 -192 0 0 0.22 0.22 {}
T {the rest of cco1's DC bias, so every current into cco1 passes the demodulator (DR-11). No CMFB loop.} -400 -180 0 0 0.22 0.22 {}
T {Noise: the O2 sinks run at a high overdrive (about 0.3 V, gm/Id about 6, from a local diode VBL), so their noise is} -400 -168 0 0 0.22 0.22 {}
T {a fraction of the pair's; the limiter and the sources are divided by the preamp gain. Signs: VXP > VXN gives} -400 -156 0 0 0.22 0.22 {}
T {I(O2P) > I(O2N) and I(O1P) > I(O1N) at CH = 0.} -400 -144 0 0 0.22 0.22 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT[45:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {tail of the O1 tap: 46 pfet units on VBP, about 46 uA (23 uA a side); the O2 tap has a tail of its own (MT2)} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=MA1 L=0.5 W=160 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 sig_type=std_logic lab=S2}
T {O2 tap W=160 L=0.5 on its own 6 uA tail: weak inversion (high gm/Id); bulk on source} 50 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 320 0 0 {name=MA2 L=0.5 W=160 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 sig_type=std_logic lab=S2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 480 0 0 {name=MC1 L=1.0 W=800 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 sig_type=std_logic lab=VXP}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 sig_type=std_logic lab=S}
T {O1 tap W=800 L=1.0: longer than MA for a low gds at the preamp node} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 640 0 0 {name=MC2 L=1.0 W=800 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 sig_type=std_logic lab=VXN}
C {devices/lab_pin.sym} 20 610 0 0 {name=l19 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 sig_type=std_logic lab=S}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MLA[5:0] L=12 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {O2 sinks: 6 units W=1 L=12 on VBL (1 uA each, overdrive about 0.3 V: low gm, low noise): the half-tail, so O2 keeps no DC and cco2's rings sit near 12.5 uA with pwmdac's share} 50 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MLB[5:0] L=12 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l25 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} 240 0 0 0 {name=l26 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 280 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=MDA[2:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 0 {name=l29 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 280 190 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {preamp load: 3 diode units and 2 cross-coupled units nfet_01v8_lvt W=1 L=4 a side; the DC level is a diode's (no difference of large currents), the differential conductance is (MDU - MXU) units' gm: gain about 10} 310 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 320 0 0 {name=MDB[2:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 0 {name=l33 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 240 320 0 0 {name=l34 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 350 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 480 0 0 {name=MXA[1:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 0 {name=l37 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 240 480 0 0 {name=l38 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 510 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 480 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 640 0 0 {name=MXB[1:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l41 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 240 640 0 0 {name=l42 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 280 670 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 640 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 800 0 0 {name=MT1 L=4 W=2.4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 830 0 0 {name=l45 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 240 800 0 0 {name=l46 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 280 770 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 800 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {limiter tail W=2.4 L=4 on VBP: about 1.2 uA, the bound of I(O1P) - I(O1N)} 310 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MN1A L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 30 0 0 {name=l49 sig_type=std_logic lab=L1P}
C {devices/lab_pin.sym} 500 0 0 0 {name=l50 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l51 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 540 0 0 0 {name=l52 sig_type=std_logic lab=T1}
T {limiter pfet_01v8_lvt W=4 L=0.5: weak inversion; its noise is divided by the preamp gain} 570 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 160 0 0 {name=MN1B L=0.5 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 190 0 0 {name=l53 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 500 160 0 0 {name=l54 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 540 130 0 0 {name=l55 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 540 160 0 0 {name=l56 sig_type=std_logic lab=T1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 320 0 0 {name=MP1A[1:0] L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 0 {name=l57 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 500 320 0 0 {name=l58 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 540 290 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 320 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {cco1 DC: 2 VBPL units a side (pfet_01v8_lvt W=0.42 L=12, 0.6 uA each) with the limiter's half tail, about 1.8 uA. Their noise reaches cco1 in both phases (with no signal while the guard is shut), so they run at a large overdrive (about 0.65 V, gm/Id about 3, against about 8 for VBP's units): a third of the gm of the earlier W=2 L=16 units on VBP} 570 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 480 0 0 {name=MP1B[1:0] L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 510 0 0 {name=l61 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 500 480 0 0 {name=l62 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 540 450 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 480 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 640 0 0 {name=MBL[1:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 670 0 0 {name=l65 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 500 640 0 0 {name=l66 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 540 610 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 640 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {local bias: 2 uA from VBP into the VBL diode} 570 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 800 0 0 {name=MBLD[1:0] L=12 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 0 {name=l69 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 500 800 0 0 {name=l70 sig_type=std_logic lab=VBL}
C {devices/lab_pin.sym} 540 830 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 800 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {VBL diode: 2 units W=1 L=12, so each sink unit takes 1 uA at the same overdrive} 570 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=MSN1P1P L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l73 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 760 0 0 0 {name=l74 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 800 30 0 0 {name=l75 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 800 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {demodulator: transmission gates of nfet_01v8_lvt and pfet_01v8_lvt (O1: 1/0.15 and 2/0.35; O2, up to 12 uA: 2/0.15 and 4/0.35). Their nodes sit at 0.6 to 0.85 V: standard-Vt gates of these sizes barely conduct there at ss_1v71_m40 (DR-31); low-Vt keeps both devices on at every corner, and the currents are uA into high-impedance nodes, so kohms of R_on are enough} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 160 0 0 {name=MSP1P1P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 190 0 0 {name=l77 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 760 160 0 0 {name=l78 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 800 130 0 0 {name=l79 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 800 160 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 320 0 0 {name=MSN1N1N L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 0 {name=l81 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 760 320 0 0 {name=l82 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 800 350 0 0 {name=l83 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 800 320 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 480 0 0 {name=MSP1N1N L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 510 0 0 {name=l85 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 760 480 0 0 {name=l86 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 800 450 0 0 {name=l87 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 800 480 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 640 0 0 {name=MSN1P1N L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l89 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 760 640 0 0 {name=l90 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 800 670 0 0 {name=l91 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 800 640 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 800 0 0 {name=MSP1P1N L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 830 0 0 {name=l93 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 760 800 0 0 {name=l94 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 800 770 0 0 {name=l95 sig_type=std_logic lab=O1N}
C {devices/lab_pin.sym} 800 800 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=MSN1N1P L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 0 {name=l97 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l98 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1060 30 0 0 {name=l99 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 160 0 0 {name=MSP1N1P L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 190 0 0 {name=l101 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l102 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1060 130 0 0 {name=l103 sig_type=std_logic lab=O1P}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 640 0 0 {name=MSN2P2P L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 0 {name=l113 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l114 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l115 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 1060 640 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 800 0 0 {name=MSP2P2P L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 830 0 0 {name=l117 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l118 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1060 770 0 0 {name=l119 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=MSN2N2N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l121 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l122 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l123 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 160 0 0 {name=MSP2N2N L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l125 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l126 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1320 130 0 0 {name=l127 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 320 0 0 {name=MSN2P2N L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l129 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l130 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l131 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 1320 320 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 480 0 0 {name=MSP2P2N L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 510 0 0 {name=l133 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l134 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l135 sig_type=std_logic lab=O2N}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 640 0 0 {name=MSN2N2P L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 0 {name=l137 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l138 sig_type=std_logic lab=CH}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l139 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 800 0 0 {name=MSP2N2P L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l141 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l142 sig_type=std_logic lab=CHB}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l143 sig_type=std_logic lab=O2P}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MT2[11:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l202 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l203 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l204 sig_type=std_logic lab=VDD}
T {O2 tail: 12 pfet units on VBP, about 12 uA of its own, so |I(O2P) - I(O2N)| is bounded at about 12 uA (about 12 MHz of cco2)} 1950 -20 0 0 0.2 0.2 {}
T {with the gain at the pair's I/(2 n U_T): the step row's slew at ss and ff (loop model with each corner's block numbers, DR-26);} 1950 -5 0 0 0.2 0.2 {}
T {the detector's lead follows both rings' taps 0, 5 and 10, within DR-21's rule at 1.25 times this bound plus pwmdac's.} 1950 10 0 0 0.2 0.2 {}
T {Guard (GUARD high while CLK is low, DR-2): it steers gm's signal currents into dummy nodes and never touches O1P/O1N or O2P/O2N, so the rings' input nodes keep their charge and pass it on (shorting them cost 11 to 14 dB of model SNDR, DR-28).} 2400 -260 0 0 0.2 0.2 {}
T {O2: the pair-and-sink nodes Q2P/Q2N reach the demodulator (D2P/D2N) through MGN2T/MGP2T while CLK is high; in the guard MGN2D/MGP2D take both into DM2, so nothing of gm (signal or noise) reaches cco2 then.} 2400 -245 0 0 0.2 0.2 {}
T {O1: the limiter's drains L1P/L1N reach Q1P/Q1N while CLK is high and DM1 in the guard; two CM sources (MCMA/MCMB, half the limiter tail each) take their place in the guard, so cco1's DC current stays and only these low-gm sources and the long MP1 sources reach cco1 in the guard} 2400 -230 0 0 0.2 0.2 {}
T {(the limiter's noise, undivided by the preamp there, does not). The limiter, its tail and the CM sources run at one current in both phases, DM1 carries 1.2 uA in both and sits within about 20 mV of Q1P (tt), so the steered nodes barely move.} 2400 -215 0 0 0.2 0.2 {}
T {O2 steering, low-Vt transmission gates nfet 2/0.15, pfet 4/0.35 (up to 12 uA; as the demodulator, low-Vt so that they conduct at 0.6 to 0.85 V at every corner)} 2400 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MGN2TP L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=lg1 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} 2380 0 0 0 {name=lg2 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 2420 30 0 0 {name=lg3 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 2420 0 0 0 {name=lg4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 160 0 0 {name=MGP2TP L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=lg5 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} 2380 160 0 0 {name=lg6 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2420 190 0 0 {name=lg7 sig_type=std_logic lab=D2P}
C {devices/lab_pin.sym} 2420 160 0 0 {name=lg8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 0 0 0 {name=MGN2TN L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 -30 0 0 {name=lg9 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} 2640 0 0 0 {name=lg10 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 2680 30 0 0 {name=lg11 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 2680 0 0 0 {name=lg12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 160 0 0 {name=MGP2TN L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 130 0 0 {name=lg13 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} 2640 160 0 0 {name=lg14 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2680 190 0 0 {name=lg15 sig_type=std_logic lab=D2N}
C {devices/lab_pin.sym} 2680 160 0 0 {name=lg16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 400 0 0 {name=MGN2DP L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 0 {name=lg17 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} 2380 400 0 0 {name=lg18 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2420 430 0 0 {name=lg19 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 2420 400 0 0 {name=lg20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 560 0 0 {name=MGP2DP L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 530 0 0 {name=lg21 sig_type=std_logic lab=Q2P}
C {devices/lab_pin.sym} 2380 560 0 0 {name=lg22 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 2420 590 0 0 {name=lg23 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 2420 560 0 0 {name=lg24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2660 400 0 0 {name=MGN2DN L=0.15 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 370 0 0 {name=lg25 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} 2640 400 0 0 {name=lg26 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 2680 430 0 0 {name=lg27 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 2680 400 0 0 {name=lg28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2660 560 0 0 {name=MGP2DN L=0.35 W=4 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2680 530 0 0 {name=lg29 sig_type=std_logic lab=Q2N}
C {devices/lab_pin.sym} 2640 560 0 0 {name=lg30 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 2680 590 0 0 {name=lg31 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 2680 560 0 0 {name=lg32 sig_type=std_logic lab=VDD}
T {O1 steering, low-Vt transmission gates nfet 1/0.15, pfet 2/0.35 (about 1 uA each)} 3000 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MGN1TP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=lg33 sig_type=std_logic lab=L1P}
C {devices/lab_pin.sym} 2980 0 0 0 {name=lg34 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3020 30 0 0 {name=lg35 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 3020 0 0 0 {name=lg36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 160 0 0 {name=MGP1TP L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 130 0 0 {name=lg37 sig_type=std_logic lab=L1P}
C {devices/lab_pin.sym} 2980 160 0 0 {name=lg38 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3020 190 0 0 {name=lg39 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 3020 160 0 0 {name=lg40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 0 0 0 {name=MGN1TN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 -30 0 0 {name=lg41 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 3240 0 0 0 {name=lg42 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3280 30 0 0 {name=lg43 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 3280 0 0 0 {name=lg44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 160 0 0 {name=MGP1TN L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 130 0 0 {name=lg45 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 3240 160 0 0 {name=lg46 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3280 190 0 0 {name=lg47 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 3280 160 0 0 {name=lg48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=MGN1DP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 0 {name=lg49 sig_type=std_logic lab=L1P}
C {devices/lab_pin.sym} 2980 400 0 0 {name=lg50 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3020 430 0 0 {name=lg51 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3020 400 0 0 {name=lg52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 560 0 0 {name=MGP1DP L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 530 0 0 {name=lg53 sig_type=std_logic lab=L1P}
C {devices/lab_pin.sym} 2980 560 0 0 {name=lg54 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3020 590 0 0 {name=lg55 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3020 560 0 0 {name=lg56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3260 400 0 0 {name=MGN1DN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 370 0 0 {name=lg57 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 3240 400 0 0 {name=lg58 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3280 430 0 0 {name=lg59 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3280 400 0 0 {name=lg60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3260 560 0 0 {name=MGP1DN L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3280 530 0 0 {name=lg61 sig_type=std_logic lab=L1N}
C {devices/lab_pin.sym} 3240 560 0 0 {name=lg62 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3280 590 0 0 {name=lg63 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3280 560 0 0 {name=lg64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 0 0 0 {name=MGN1CP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 -30 0 0 {name=lg65 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 3500 0 0 0 {name=lg66 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3540 30 0 0 {name=lg67 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 3540 0 0 0 {name=lg68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 160 0 0 {name=MGP1CP L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 130 0 0 {name=lg69 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 3500 160 0 0 {name=lg70 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3540 190 0 0 {name=lg71 sig_type=std_logic lab=Q1P}
C {devices/lab_pin.sym} 3540 160 0 0 {name=lg72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 0 0 0 {name=MGN1CN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=lg73 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 3760 0 0 0 {name=lg74 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3800 30 0 0 {name=lg75 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 3800 0 0 0 {name=lg76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 160 0 0 {name=MGP1CN L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 130 0 0 {name=lg77 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 3760 160 0 0 {name=lg78 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3800 190 0 0 {name=lg79 sig_type=std_logic lab=Q1N}
C {devices/lab_pin.sym} 3800 160 0 0 {name=lg80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 400 0 0 {name=MGN1EP L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 370 0 0 {name=lg81 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 3500 400 0 0 {name=lg82 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3540 430 0 0 {name=lg83 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3540 400 0 0 {name=lg84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3520 560 0 0 {name=MGP1EP L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3540 530 0 0 {name=lg85 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 3500 560 0 0 {name=lg86 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3540 590 0 0 {name=lg87 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3540 560 0 0 {name=lg88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3780 400 0 0 {name=MGN1EN L=0.15 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 370 0 0 {name=lg89 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 3760 400 0 0 {name=lg90 sig_type=std_logic lab=GUARDB}
C {devices/lab_pin.sym} 3800 430 0 0 {name=lg91 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3800 400 0 0 {name=lg92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3780 560 0 0 {name=MGP1EN L=0.35 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3800 530 0 0 {name=lg93 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 3760 560 0 0 {name=lg94 sig_type=std_logic lab=GUARD}
C {devices/lab_pin.sym} 3800 590 0 0 {name=lg95 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 3800 560 0 0 {name=lg96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 0 0 0 {name=MCMA L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 -30 0 0 {name=lg97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 0 0 0 {name=lg98 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 4120 30 0 0 {name=lg99 sig_type=std_logic lab=C1P}
C {devices/lab_pin.sym} 4120 0 0 0 {name=lg100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 160 0 0 {name=MCMB L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 130 0 0 {name=lg101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 160 0 0 {name=lg102 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 4120 190 0 0 {name=lg103 sig_type=std_logic lab=C1N}
C {devices/lab_pin.sym} 4120 160 0 0 {name=lg104 sig_type=std_logic lab=VDD}
T {CM sources: one VBPL unit each (0.6 uA, half the limiter tail), in the guard's place of the limiter: the same large overdrive, so they add little noise while the guard is shut} 4150 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 400 0 0 {name=MDM1[1:0] L=3 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 370 0 0 {name=lg105 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 4080 400 0 0 {name=lg106 sig_type=std_logic lab=DM1}
C {devices/lab_pin.sym} 4120 430 0 0 {name=lg107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 400 0 0 {name=lg108 sig_type=std_logic lab=VSS}
T {DM1: 2 nfet W=1 L=3 diodes at 1.2 uA, about cco1's input level (0.6 to 0.8 V), so L1x and C1x do not jump when steered} 4150 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4100 600 0 0 {name=MDM2[1:0] L=6 W=3 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 570 0 0 {name=lg109 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 4080 600 0 0 {name=lg110 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 4120 630 0 0 {name=lg111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 600 0 0 {name=lg112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 800 0 0 {name=MBD2[1:0] L=4 W=2 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 770 0 0 {name=lg113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 800 0 0 {name=lg114 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4120 830 0 0 {name=lg115 sig_type=std_logic lab=DM2}
C {devices/lab_pin.sym} 4120 800 0 0 {name=lg116 sig_type=std_logic lab=VDD}
T {DM2: 2 units of cco2's input diode (W=3 L=6) held by 2 VBP units (2 uA), about O2's level, whatever the sign of the O2 tail's and sinks' small difference} 4150 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 1000 0 0 {name=MPLD[4:0] L=12 W=0.42 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4120 970 0 0 {name=lbMPLD0 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4080 1000 0 0 {name=lbMPLD1 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 4120 1030 0 0 {name=lbMPLD2 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 4120 1000 0 0 {name=lbMPLD3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4100 1200 0 0 {name=MNL[2:0] L=4 W=1 nf=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4120 1170 0 0 {name=lbMNL0 sig_type=std_logic lab=VBPL}
C {devices/lab_pin.sym} 4080 1200 0 0 {name=lbMNL1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 4120 1230 0 0 {name=lbMNL2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4120 1200 0 0 {name=lbMNL3 sig_type=std_logic lab=VSS}
T {VBPL: 3 VBN units (3 uA) into a diode of 5 VBPL units, so a unit gives 0.6 uA at the diode's large overdrive; the diode's and the VBN units' noise moves VBPL, which reaches both sides alike (common mode, not into the rings' difference)} 4150 980 0 0 0.2 0.2 {}
