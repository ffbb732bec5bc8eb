* gm: the transconductor with its bias cell and its next stage's loads, VX differential swept (tt first cut)
* Loads: a diode-connected nfet per O node, as the ring nodes of cco1 and cco2 are; cco2's own ring bias
* (8 uA a ring) stands in as 8 pfet units from VBP into each O2 node. CH = 0, GUARD = 0.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/xschem/bias.spice
.include ../build/xschem/gm.spice

Vdd  vdd  0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
* the bench's 5 uA reference (a current source: far above the 10 Mohm source impedance asked for)
Iref vddb ibias 5u
* the bias running (its start-up boost off: RST low, RSTB high)
Xb ibias vbn vbp vcmx vddb 0 0 vddb bias

* VX = VCMX -/+ vd/2 (bench drive of the two gates)
Vd vd 0 0
Ep vxp vcmx vd 0 0.5
En vxn vcmx vd 0 -0.5
* choppers held in phase 0, guard open
Vch ch 0 0
Vchb chb 0 {vdd}
Vg guard 0 0
Vgb guardb 0 {vdd}
Xg vxp vxn ch chb guard guardb vbp vbn o1p o1n o2p o2n vdd 0 gm

* current sense into each load
V1p o1p l1p 0
V1n o1n l1n 0
V2p o2p l2p 0
V2n o2n l2n 0
XL1P l1p l1p 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XL1N l1n l1n 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1
XL2P l2p l2p 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1
XL2N l2n l2n 0 0 sky130_fd_pr__nfet_01v8 W=6 L=1
XR2P l2p vbp vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=4 m=8
XR2N l2n vbp vddl vddl sky130_fd_pr__pfet_01v8 W=2 L=4 m=8

.control
set num_threads=1
op
let vcmx_v = v(vcmx)
let vo1_v = v(o1p)
let vo2_v = v(o2p)
let idd_gm_ua = -i(vdd)*1e6
let i_o1p_dc_ua = i(v1p)*1e6
let i_o1n_dc_ua = i(v1n)*1e6
let i_o2p_dc_ua = i(v2p)*1e6
let i_o2n_dc_ua = i(v2n)*1e6
let idd_bias_ua = -i(vddb)*1e6
print idd_bias_ua vcmx_v vo1_v vo2_v idd_gm_ua i_o1p_dc_ua i_o1n_dc_ua i_o2p_dc_ua i_o2n_dc_ua
dc vd -0.3 0.3 0.002
let i2 = i(v2p) - i(v2n)
let i1 = i(v1p) - i(v1n)
let g2 = deriv(i2)
let g1 = deriv(i1)
meas dc g2_0 find g2 at=0
meas dc g1_0 find g1 at=0
meas dc i2hi max i2
meas dc i2lo min i2
meas dc i1hi max i1
meas dc i1lo min i1
let gm2_us = g2_0*1e6
let gm1_us = g1_0*1e6
let i2_max_ua = i2hi*1e6
let i2_min_ua = i2lo*1e6
let i1_max_ua = i1hi*1e6
let i1_min_ua = i1lo*1e6
print gm2_us gm1_us i2_max_ua i2_min_ua i1_max_ua i1_min_ua
.endc
.end
