* cco2 alone: both ring frequencies after reset release (ring_mismatch)
* VBP comes from a bench 1 uA into a diode-connected unit pfet (W=2 L=4), as the bias cell gives it.
* O2P and O2N carry no bench current: the transconductor's DC current there is zero net.
* Taps carry the cell's own wire loads plus a 2 fF bench load each for the logic input.

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibp vbp 0 1u
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* reset from the logic: RST high for 100 ns, released with 0.5 ns edges through 1 kOhm
Vrs rst_s 0 PWL(0 {vdd} 100n {vdd} 100.5n 0)
Vrsb rstb_s 0 PWL(0 0 100n 0 100.5n {vdd})
Rrs rst_s rst 1k
Rrsb rstb_s rstb 1k

X1 o2p o2n rst rstb vbp
+ ta14 ta13 ta12 ta11 ta10 ta9 ta8 ta7 ta6 ta5 ta4 ta3 ta2 ta1 ta0
+ tb14 tb13 tb12 tb11 tb10 tb9 tb8 tb7 tb6 tb5 tb4 tb3 tb2 tb1 tb0 vdd vss cco2
Cla ta0 0 2f
Clb tb0 0 2f

.option bypass=1 klu
.save v(vdd) v(ta0) v(tb0) v(o2p) v(o2n) i(vdd)
.control
tran 0.25n 2.6u
meas tran vsup avg v(vdd) from=0 to=100n
let vh = vsup/2
meas tran ta5 when v(ta0)=vh rise=4
meas tran ta25 when v(ta0)=vh rise=14
meas tran tb5 when v(tb0)=vh rise=4
meas tran tb25 when v(tb0)=vh rise=14
meas tran idd avg i(vdd) from=600n to=2.4u
meas tran vo2p avg v(o2p) from=600n to=2.4u
meas tran vo2n avg v(o2n) from=600n to=2.4u
let fa_mhz = 10/(ta25-ta5)/1e6
let fb_mhz = 10/(tb25-tb5)/1e6
let mismatch_pct = 100*(fa_mhz-fb_mhz)/((fa_mhz+fb_mhz)/2)
let idd_ua = -idd*1e6
print fa_mhz fb_mhz mismatch_pct idd_ua vo2p vo2n
.endc
.end
