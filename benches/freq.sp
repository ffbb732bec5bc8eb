* f1 and f2 at the operating point and their ratios to each other and to the clocks (DR-4)
* cco1 on equal bench currents of 2 uA into O1P and O1N (its operating point), pwmdac driven by
* its PD, cco2 with no bench current at O2P/O2N (the transconductor's zero net DC current).
* The post (scripts/freq_post.py) reads PD0 (two periods a cycle of cco1) and cco2's taps 0 from
* freq_waves.txt.
* VBP: bench 1 uA into a diode-connected unit pfet (W=2 L=4), as the bias cell gives it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibp vbp 0 1u
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

Vrs rst_s 0 PWL(0 {vdd} 100n {vdd} 100.5n 0)
Vrsb rstb_s 0 PWL(0 0 100n 0 100.5n {vdd})
Rrs rst_s rst 1k
Rrsb rstb_s rstb 1k

I1a 0 o1p 2u
I1b 0 o1n 2u

Xc1 o1p o1n rst rstb pd4 pd3 pd2 pd1 pd0 vdd vss cco1
Xpw pd4 pd3 pd2 pd1 pd0 vbp o2p o2n vdd vss pwmdac
Xc2 o2p o2n rst rstb vbp
+ ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss cco2
* Each tap loaded by the mapped logic's own cells on it and the top level's tap wire (DR-35).
.include build/logic/tap_loads.spice
Xtl ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss tap_loads

.option bypass=1 klu
.save v(vdd) v(ta0) v(tb0) v(pd0) i(vdd)
.control
tran 0.5n 5u
meas tran vsup avg v(vdd) from=0 to=100n
meas tran idd avg i(vdd) from=1u to=5u
let idd_ua = -idd*1e6
print idd_ua
set wr_singlescale
set wr_vecnames
wrdata freq_waves.txt v(pd0) v(ta0) v(tb0)
echo "vdd $&vsup" > freq_window.txt
echo "window 1.0e-6 5.0e-6" >> freq_window.txt
.endc
.end
