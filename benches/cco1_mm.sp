* cco1_mm: cco1's ring pair, its frequency difference referred to the input (DR-11, DR-25)
* cco1 alone on equal bench currents into O1P and O1N: 1.75 uA each, the transconductor's DC current
* there (gm bench: 1.72 to 1.76 uA at the three corners). Two windows of 6 us:
*   W1 (0 to 6 us)   equal currents: Df1 = fA - fB is the pair's own offset, which no chopper removes
*   W2 (6 to 12 us)  0.1 uA more into O1P: (Df1(W2) - Df1(W1)) / 0.1 uA is K1, MHz per uA
* Each ring's frequency from two periods of its tap 0 after the window's first 1.2 us (the O1 nodes and
* the rings settle in well under 1 us; a simulation has no noise, so two periods resolve 0.01%).
* The post (scripts/cco1_mm_post.py) refers Df1 to the input through gm's O1 gain and the network's
* C_in/C_tot at the corner (the loop model's corner table): offset = Df1 / (K1 gm1) / a_vx, in % FS,
* against 0.25% FS.
.include ../build/xschem/cco1.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
I1a 0 o1p PWL(0 1.75u 6u 1.75u 6.005u 1.85u)
I1b 0 o1n 1.75u

* reset for 200 ns (RST high, RSTB low), released with 0.5 ns edges through 1 kOhm
Vrs rst_s 0 PWL(0 {vdd} 200n {vdd} 200.5n 0)
Vrsb rstb_s 0 PWL(0 0 200n 0 200.5n {vdd})
Rrs rst_s rst 1k
Rrsb rstb_s rstb 1k
Xc1 o1p o1n rst rstb pd4 pd3 pd2 pd1 pd0 vdd vss cco1
* pwmdac's gate on each PD line
Cpd0 pd0 0 5f
Cpd1 pd1 0 5f
Cpd2 pd2 0 5f
Cpd3 pd3 0 5f
Cpd4 pd4 0 5f

.option bypass=1 klu
.save v(vdd) v(o1p) v(o1n) v(xc1.ta[0]) v(xc1.tb[0])
.control
tran 1n 12u
let va = v("xc1.ta[0]")
let vb = v("xc1.tb[0]")
meas tran vsup avg v(vdd) from=0 to=100n
let vh = vsup/2
meas tran a11 when va=vh rise=1 td=1.2u
meas tran a13 when va=vh rise=3 td=1.2u
meas tran b11 when vb=vh rise=1 td=1.2u
meas tran b13 when vb=vh rise=3 td=1.2u
meas tran a21 when va=vh rise=1 td=7.2u
meas tran a23 when va=vh rise=3 td=7.2u
meas tran b21 when vb=vh rise=1 td=7.2u
meas tran b23 when vb=vh rise=3 td=7.2u
let fa1_mhz = 2/(a13-a11)/1e6
let fb1_mhz = 2/(b13-b11)/1e6
let fa2_mhz = 2/(a23-a21)/1e6
let fb2_mhz = 2/(b23-b21)/1e6
let f1_mhz = (fa1_mhz + fb1_mhz)/2
let df1_khz = 1e3*(fa1_mhz - fb1_mhz)
let k1_mhz_per_ua = ((fa2_mhz - fb2_mhz) - (fa1_mhz - fb1_mhz))/0.1
print f1_mhz fa1_mhz fb1_mhz df1_khz k1_mhz_per_ua
echo "f1_mhz $&f1_mhz" > cco1_mm.txt
echo "df1_khz $&df1_khz" >> cco1_mm.txt
echo "k1_mhz_per_ua $&k1_mhz_per_ua" >> cco1_mm.txt
.endc
.end
