* noise: input-referred noise of chop_in + cnet + gm (with wire loads) by .noise, choppers held in phase 0
* (CH = 0, GUARD = 0), at both of gm's outputs: O1 (differential current into cco1, the second-order path
* that carries the loop's gain in the band) and O2 (into cco2, the feed-forward path). Then the same
* outputs with the guard shut (GUARD = 1): the guard steers gm's signal currents off the rings and
* leaves their nodes alone, so whatever still drives O1P/O1N then (the sources that keep cco1's DC
* current) reaches cco1 with no signal beside it (guard_o1.txt, guard_o2.txt: output densities).
* The post (scripts/noise_post.py) folds each density with the chopper and guard timing.
* The result is an estimate from .noise: ngspice has no periodic noise analysis.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/chop_in.spice
.include ../build/xschem/cnet.spice
.include ../build/xschem/dacdrv.spice
.include ../build/xschem/gm.spice

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Iref vddb ibias 5u
Xb ibias vbn vbp vcmx vddb 0 0 vddb bias

* input: common mode 0.9 V, differential source Vin, 1 kohm per side. The source resistors are the
* bench's source impedance: noisy=0 keeps their noise (the source's, not the IP's) out of the figure.
Vcm cm 0 0.9
Vin vin 0 dc 0 ac 1
Ep inps cm vin 0 0.5
En inns cm vin 0 -0.5
Rsp inps inp 1k noisy=0
Rsn inns inn 1k noisy=0

Vch ch 0 0
Vchb chb 0 {vdd}
Vg guard 0 0
Vgb guardb 0 {vdd}
Vrst rst 0 0

Vrstb rstb 0 {vdd}
Xci inp inn ch chb rst rstb ap an vdd 0 chop_in

* DAC at mid-scale (code 64 with CH = 0: line 17 high on the p side), drivers on VREF through 10 ohm / 10 nF
Vref vrefs 0 {vref}
Rref vrefs vref 10
Cref vref 0 10n
Vdh dh 0 {vdd}
Vdl dl 0 0
Xd dh dl dl dl dl dl dl dl dl dl dl dl dl dl dl dl dl dl
+  dl dh dh dh dh dh dh dh dh dh dh dh dh dh dh dh dh dh
+  bp17 bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+  bn17 bn16 bn15 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+  vref vdd 0 dacdrv
Xc ap an bp17 bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0
+  bn17 bn16 bn15 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0
+  vcmx rst vxp vxn 0 cnet

* R_b noise: the kit's res_xhigh_po is silent in .noise (its body is a behavioural resistor), so its
* 4kT/R_b is added as a stated estimate: a plain 2.95 Mohm beside each R_b whose conductance is
* cancelled by a noiseless VCCS (no change to the operating point or the impedances).
Rnp vxp vcmx 2.95meg
Gnp vxp vcmx vxp vcmx -0.338983u
Rnn vxn vcmx 2.95meg
Gnn vxn vcmx vxn vcmx -0.338983u

Xg vxp vxn ch chb guard guardb vbp vbn o1p o1n o2p o2n vdd 0 gm

* next stage: cco1 and cco2 nodes held near their operating levels (0.65 and 0.6 V) by noiseless 10 kohm
* loads, so each output is gm's differential current alone (the rings' own noise is their cells' budget)
Vl1 vl1 0 0.65
RL1P o1p vl1 10k noisy=0
RL1N o1n vl1 10k noisy=0
Vl2 vl2 0 0.6
RL2P o2p vl2 10k noisy=0
RL2N o2n vl2 10k noisy=0

.control
set num_threads=1
op
let vxp_v = v(vxp)
let vxn_v = v(vxn)
let vo1_v = v(o1p)
let vo2_v = v(o2p)
print vxp_v vxn_v vo1_v vo2_v
ac dec 10 1k 100k
* each output's differential current per volt of differential input at 100 kHz (above R_b's corner)
let gm_o1_in_uav = vm(o1p,o1n)[20]/10k*1e6
let gm_o2_in_uav = vm(o2p,o2n)[20]/10k*1e6
print gm_o1_in_uav gm_o2_in_uav
noise v(o1p,o1n) vin dec 40 100 100meg
setplot noise1
wrdata noise_o1.txt inoise_spectrum onoise_spectrum
noise v(o2p,o2n) vin dec 40 100 100meg
setplot noise3
wrdata noise_o2.txt inoise_spectrum onoise_spectrum
* complex gain of each path from the input (phase included: the post weighs the signal at the harmonics of f_CH)
ac dec 40 100 100meg
let g1re = real(v(o1p,o1n))
let g1im = imag(v(o1p,o1n))
let g2re = real(v(o2p,o2n))
let g2im = imag(v(o2p,o2n))
wrdata gain_o1.txt g1re g1im
wrdata gain_o2.txt g2re g2im
* the guard shut: GUARD = VDD, GUARDB = 0 (the operating point again, then both outputs' noise)
setplot op1
let vdd_v = v(vdd)
alter vg dc = $&vdd_v
alter vgb dc = 0
op
let vo1g_v = v(o1p)
print vo1g_v
noise v(o1p,o1n) vin dec 40 100 100meg
setplot noise5
wrdata guard_o1.txt onoise_spectrum
noise v(o2p,o2n) vin dec 40 100 100meg
setplot noise7
wrdata guard_o2.txt onoise_spectrum
.endc
.end
