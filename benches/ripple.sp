* cco1 + pwmdac + cco2: code ripple of cco2's phase difference with cco1 held (DR-3)
* cco1 runs on equal bench currents of 2 uA into O1P and O1N (its operating point), so its phase
* difference holds at the value that reset leaves. From 3.6 to 3.85 us O1P gets 0.4 uA more, which
* moves cco1 by about 0.05 cycle to a second held state near the middle of the XOR range.
* The post (scripts/ripple_post.py) reads the taps of both rings and PD0 from ripple_waves.txt and
* the two measurement windows from ripple_windows.txt.
* VBP: bench 1 uA into a diode-connected unit pfet (W=2 L=4), as the bias cell gives it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibp vbp 0 1u
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* reset from the logic: RST high for 100 ns, released with 0.5 ns edges through 1 kOhm
Vrs rst_s 0 PWL(0 {vdd} 100n {vdd} 100.5n 0)
Vrsb rstb_s 0 PWL(0 0 100n 0 100.5n {vdd})
Rrs rst_s rst 1k
Rrsb rstb_s rstb 1k

* the transconductor's O1 currents (bench sources, 5 ns edges)
I1a 0 o1p PWL(0 2u 3.6u 2u 3.605u 2.4u 3.85u 2.4u 3.855u 2u)
I1b 0 o1n 2u

Xc1 o1p o1n rst rstb pd4 pd3 pd2 pd1 pd0 vdd vss cco1
Xpw pd4 pd3 pd2 pd1 pd0 vbp o2p o2n vdd vss pwmdac
Xc2 o2p o2n rst rstb vbp
+ ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss cco2
* logic input on each tap
Cla0 ta0 0 2f
Cla1 ta1 0 2f
Cla2 ta2 0 2f
Cla3 ta3 0 2f
Cla4 ta4 0 2f
Cla5 ta5 0 2f
Cla6 ta6 0 2f
Cla7 ta7 0 2f
Cla8 ta8 0 2f
Cla9 ta9 0 2f
Cla10 ta10 0 2f
Cla11 ta11 0 2f
Cla12 ta12 0 2f
Cla13 ta13 0 2f
Cla14 ta14 0 2f
Clb0 tb0 0 2f
Clb1 tb1 0 2f
Clb2 tb2 0 2f
Clb3 tb3 0 2f
Clb4 tb4 0 2f
Clb5 tb5 0 2f
Clb6 tb6 0 2f
Clb7 tb7 0 2f
Clb8 tb8 0 2f
Clb9 tb9 0 2f
Clb10 tb10 0 2f
Clb11 tb11 0 2f
Clb12 tb12 0 2f
Clb13 tb13 0 2f
Clb14 tb14 0 2f

.option bypass=1 klu
.save v(vdd) v(pd0) v(o2p) v(o2n) i(vdd)
+ v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(ta11) v(ta12) v(ta13) v(ta14)
+ v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14)
.control
tran 0.5n 7.6u
meas tran vsup avg v(vdd) from=0 to=100n
meas tran idd avg i(vdd) from=1u to=3.6u
let idd_ua = -idd*1e6
print idd_ua
set wr_singlescale
set wr_vecnames
wrdata ripple_waves.txt v(pd0) v(ta0) v(ta1) v(ta2) v(ta3) v(ta4) v(ta5) v(ta6) v(ta7) v(ta8) v(ta9) v(ta10) v(ta11) v(ta12) v(ta13) v(ta14) v(tb0) v(tb1) v(tb2) v(tb3) v(tb4) v(tb5) v(tb6) v(tb7) v(tb8) v(tb9) v(tb10) v(tb11) v(tb12) v(tb13) v(tb14)
echo "vdd $&vsup" > ripple_windows.txt
echo "window held_reset 0.8e-6 3.6e-6" >> ripple_windows.txt
echo "window held_offset 4.6e-6 7.6e-6" >> ripple_windows.txt
.endc
.end
