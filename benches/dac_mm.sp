* dac_mm: the capacitor DAC's line weights from the summing nodes' charge (make mc, DR-25)
* cnet alone, every unit its own cap_mim_m3_1 instance (mismatch drawn per unit under samples). VXP, VXN
* and VCMX are held at 0.6 V by sources (a virtual ground: R_b carries no current, the reset switches are
* off), AP and AN at 0.9 V. Each line k in turn is switched high for 50 ns from (k+1)*100 ns (p-side
* bottom plates VREF -> 0, n side 0 -> VREF, 1 ns edges), and the charge that flows into the VXP and
* VXN sources over that edge is integrated: |Q| = C_line * VREF on each side. The post
* (scripts/dac_mm_post.py) turns the 18 lines' charges into weights, INL and DNL in codes.
.include ../build/xschem/cnet.spice
Vvr vref_n 0 {vref}
Vcm vcmx 0 0.6
Vrs rst 0 0
Vap ap 0 0.9
Van an 0 0.9
Vxp vxp 0 0.6
Vxn vxn 0 0.6
Vbp0 bp0 0 PWL(0 {vref} 100n {vref} 101n 0 150n 0 151n {vref})
Vbn0 bn0 0 PWL(0 0 100n 0 101n {vref} 150n {vref} 151n 0)
Vbp1 bp1 0 PWL(0 {vref} 200n {vref} 201n 0 250n 0 251n {vref})
Vbn1 bn1 0 PWL(0 0 200n 0 201n {vref} 250n {vref} 251n 0)
Vbp2 bp2 0 PWL(0 {vref} 300n {vref} 301n 0 350n 0 351n {vref})
Vbn2 bn2 0 PWL(0 0 300n 0 301n {vref} 350n {vref} 351n 0)
Vbp3 bp3 0 PWL(0 {vref} 400n {vref} 401n 0 450n 0 451n {vref})
Vbn3 bn3 0 PWL(0 0 400n 0 401n {vref} 450n {vref} 451n 0)
Vbp4 bp4 0 PWL(0 {vref} 500n {vref} 501n 0 550n 0 551n {vref})
Vbn4 bn4 0 PWL(0 0 500n 0 501n {vref} 550n {vref} 551n 0)
Vbp5 bp5 0 PWL(0 {vref} 600n {vref} 601n 0 650n 0 651n {vref})
Vbn5 bn5 0 PWL(0 0 600n 0 601n {vref} 650n {vref} 651n 0)
Vbp6 bp6 0 PWL(0 {vref} 700n {vref} 701n 0 750n 0 751n {vref})
Vbn6 bn6 0 PWL(0 0 700n 0 701n {vref} 750n {vref} 751n 0)
Vbp7 bp7 0 PWL(0 {vref} 800n {vref} 801n 0 850n 0 851n {vref})
Vbn7 bn7 0 PWL(0 0 800n 0 801n {vref} 850n {vref} 851n 0)
Vbp8 bp8 0 PWL(0 {vref} 900n {vref} 901n 0 950n 0 951n {vref})
Vbn8 bn8 0 PWL(0 0 900n 0 901n {vref} 950n {vref} 951n 0)
Vbp9 bp9 0 PWL(0 {vref} 1000n {vref} 1001n 0 1050n 0 1051n {vref})
Vbn9 bn9 0 PWL(0 0 1000n 0 1001n {vref} 1050n {vref} 1051n 0)
Vbp10 bp10 0 PWL(0 {vref} 1100n {vref} 1101n 0 1150n 0 1151n {vref})
Vbn10 bn10 0 PWL(0 0 1100n 0 1101n {vref} 1150n {vref} 1151n 0)
Vbp11 bp11 0 PWL(0 {vref} 1200n {vref} 1201n 0 1250n 0 1251n {vref})
Vbn11 bn11 0 PWL(0 0 1200n 0 1201n {vref} 1250n {vref} 1251n 0)
Vbp12 bp12 0 PWL(0 {vref} 1300n {vref} 1301n 0 1350n 0 1351n {vref})
Vbn12 bn12 0 PWL(0 0 1300n 0 1301n {vref} 1350n {vref} 1351n 0)
Vbp13 bp13 0 PWL(0 {vref} 1400n {vref} 1401n 0 1450n 0 1451n {vref})
Vbn13 bn13 0 PWL(0 0 1400n 0 1401n {vref} 1450n {vref} 1451n 0)
Vbp14 bp14 0 PWL(0 {vref} 1500n {vref} 1501n 0 1550n 0 1551n {vref})
Vbn14 bn14 0 PWL(0 0 1500n 0 1501n {vref} 1550n {vref} 1551n 0)
Vbp15 bp15 0 PWL(0 {vref} 1600n {vref} 1601n 0 1650n 0 1651n {vref})
Vbn15 bn15 0 PWL(0 0 1600n 0 1601n {vref} 1650n {vref} 1651n 0)
Vbp16 bp16 0 PWL(0 {vref} 1700n {vref} 1701n 0 1750n 0 1751n {vref})
Vbn16 bn16 0 PWL(0 0 1700n 0 1701n {vref} 1750n {vref} 1751n 0)
Vbp17 bp17 0 PWL(0 {vref} 1800n {vref} 1801n 0 1850n 0 1851n {vref})
Vbn17 bn17 0 PWL(0 0 1800n 0 1801n {vref} 1850n {vref} 1851n 0)
Xn ap an bp17 bp16 bp15 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn17 bn16 bn15 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vcmx rst vxp vxn 0 cnet
.save i(vxp) i(vxn) v(vref_n)
.control
tran 0.2n 1.95u
meas tran vr avg v(vref_n) from=0 to=50n
meas tran qp0 integ i(vxp) from=95n to=145n
meas tran qn0 integ i(vxn) from=95n to=145n
meas tran qp1 integ i(vxp) from=195n to=245n
meas tran qn1 integ i(vxn) from=195n to=245n
meas tran qp2 integ i(vxp) from=295n to=345n
meas tran qn2 integ i(vxn) from=295n to=345n
meas tran qp3 integ i(vxp) from=395n to=445n
meas tran qn3 integ i(vxn) from=395n to=445n
meas tran qp4 integ i(vxp) from=495n to=545n
meas tran qn4 integ i(vxn) from=495n to=545n
meas tran qp5 integ i(vxp) from=595n to=645n
meas tran qn5 integ i(vxn) from=595n to=645n
meas tran qp6 integ i(vxp) from=695n to=745n
meas tran qn6 integ i(vxn) from=695n to=745n
meas tran qp7 integ i(vxp) from=795n to=845n
meas tran qn7 integ i(vxn) from=795n to=845n
meas tran qp8 integ i(vxp) from=895n to=945n
meas tran qn8 integ i(vxn) from=895n to=945n
meas tran qp9 integ i(vxp) from=995n to=1045n
meas tran qn9 integ i(vxn) from=995n to=1045n
meas tran qp10 integ i(vxp) from=1095n to=1145n
meas tran qn10 integ i(vxn) from=1095n to=1145n
meas tran qp11 integ i(vxp) from=1195n to=1245n
meas tran qn11 integ i(vxn) from=1195n to=1245n
meas tran qp12 integ i(vxp) from=1295n to=1345n
meas tran qn12 integ i(vxn) from=1295n to=1345n
meas tran qp13 integ i(vxp) from=1395n to=1445n
meas tran qn13 integ i(vxn) from=1395n to=1445n
meas tran qp14 integ i(vxp) from=1495n to=1545n
meas tran qn14 integ i(vxn) from=1495n to=1545n
meas tran qp15 integ i(vxp) from=1595n to=1645n
meas tran qn15 integ i(vxn) from=1595n to=1645n
meas tran qp16 integ i(vxp) from=1695n to=1745n
meas tran qn16 integ i(vxn) from=1695n to=1745n
meas tran qp17 integ i(vxp) from=1795n to=1845n
meas tran qn17 integ i(vxn) from=1795n to=1845n
echo "# line  charge into VXP (C)  charge into VXN (C), line switched high, VREF $&vr" > dac_mm.txt
echo "line 0 $&qp0 $&qn0" >> dac_mm.txt
echo "line 1 $&qp1 $&qn1" >> dac_mm.txt
echo "line 2 $&qp2 $&qn2" >> dac_mm.txt
echo "line 3 $&qp3 $&qn3" >> dac_mm.txt
echo "line 4 $&qp4 $&qn4" >> dac_mm.txt
echo "line 5 $&qp5 $&qn5" >> dac_mm.txt
echo "line 6 $&qp6 $&qn6" >> dac_mm.txt
echo "line 7 $&qp7 $&qn7" >> dac_mm.txt
echo "line 8 $&qp8 $&qn8" >> dac_mm.txt
echo "line 9 $&qp9 $&qn9" >> dac_mm.txt
echo "line 10 $&qp10 $&qn10" >> dac_mm.txt
echo "line 11 $&qp11 $&qn11" >> dac_mm.txt
echo "line 12 $&qp12 $&qn12" >> dac_mm.txt
echo "line 13 $&qp13 $&qn13" >> dac_mm.txt
echo "line 14 $&qp14 $&qn14" >> dac_mm.txt
echo "line 15 $&qp15 $&qn15" >> dac_mm.txt
echo "line 16 $&qp16 $&qn16" >> dac_mm.txt
echo "line 17 $&qp17 $&qn17" >> dac_mm.txt
.endc
.end
