* cco2 alone: both ring frequencies after reset release (ring_mismatch), ring A's tap spacing (DR-16)
* and the frequency gain per uA of ring current (DR-26).
* VBP comes from a bench 1 uA into a diode-connected unit pfet (W=2 L=4), as the bias cell gives it.
* O2P and O2N carry no bench current up to 1.4 us (the transconductor's DC current there is zero
* net); then 2 uA steps into O2P (ring A), as the transconductor's O2 output would give it.
* Taps carry the cell's own wire loads and the logic's load as the circuit has it (tap_loads below).
* The deck prints fa_mhz, fb_mhz and mismatch_pct over 5 cycles from the first rising tap-0 edge
* after 0.4 us (done before the step) and idd_ua. The deck is 2.6 us long (it was 4 us): with the
* taps loaded by the logic's cells it costs about twice as much a us, and it runs 30 mismatch
* samples. The post (scripts/cco_post.py)
* reads cco_waves.txt and cco_window.txt and prints gain_mhz_ua (ring A, 1.8 to 2.6 us against
* 0.4 to 1.4 us), ring A's 30 tap intervals of its last whole cycle in each window in phase order,
* and tap_ratio_min / tap_ratio_max (smallest and largest over T2/30 in either window: 10 uA a
* ring, and 12 uA, about the circuit's ring current with pwmdac's share).

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibp vbp 0 1u
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* the transconductor's O2 current into ring A: 0, then 2 uA from 1.4 us (10 ns edge)
Io2p vdd o2p PWL(0 0 1.4u 0 1.41u 2u)

* reset from the logic: RST high for 100 ns, released with 0.5 ns edges through 1 kOhm
Vrs rst_s 0 PWL(0 {vdd} 100n {vdd} 100.5n 0)
Vrsb rstb_s 0 PWL(0 0 100n 0 100.5n {vdd})
Rrs rst_s rst 1k
Rrsb rstb_s rstb 1k

X1 o2p o2n rst rstb vbp
+ ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss cco2
* Each tap loaded by the mapped logic's own cells on it and the top level's tap wire (DR-35):
* build/logic/tap_loads.spice, written by make from the mapped logic (scripts/tap_loads.py).
.include build/logic/tap_loads.spice
Xtl ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss tap_loads

.option bypass=1 klu
.save v(vdd) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10)
.save v(ta11) v(ta12) v(ta13) v(ta14) v(tb0) v(o2p) v(o2n) i(vdd)
.control
tran 0.25n 2.6u
meas tran vsup avg v(vdd) from=0 to=100n
let vh = vsup/2
meas tran edge_a1 when v(ta0)=vh rise=1 td=0.4u
meas tran edge_a6 when v(ta0)=vh rise=6 td=0.4u
meas tran edge_b1 when v(tb0)=vh rise=1 td=0.4u
meas tran edge_b6 when v(tb0)=vh rise=6 td=0.4u
meas tran idd avg i(vdd) from=0.4u to=1.4u
meas tran vo2p avg v(o2p) from=0.4u to=1.4u
meas tran vo2n avg v(o2n) from=0.4u to=1.4u
let fa_mhz = 5/(edge_a6-edge_a1)/1e6
let fb_mhz = 5/(edge_b6-edge_b1)/1e6
let mismatch_pct = 100*(fa_mhz-fb_mhz)/((fa_mhz+fb_mhz)/2)
let idd_ua = -idd*1e6
print fa_mhz fb_mhz mismatch_pct idd_ua vo2p vo2n
set wr_singlescale
set wr_vecnames
wrdata cco_waves.txt v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(ta11) v(ta12) v(ta13) v(ta14)
echo "vdd $&vsup" > cco_window.txt
echo "window 0.4e-6 1.4e-6" >> cco_window.txt
echo "step 1.8e-6 2.6e-6 2.0e-6" >> cco_window.txt
.endc
.end
