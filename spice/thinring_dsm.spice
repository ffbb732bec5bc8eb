* thinring_dsm: the whole modulator, hand-written SPICE over its leaf cells.
* Leaf cells (xschem, netlisted by make into build/xschem/) and the detector logic (SystemVerilog,
* mapped by Yosys onto sky130_fd_sc_hd into build/logic/) are included by the benches, not here.
* Net names carry no brackets (buses are NAME0..NAMEn), so that ngspice can probe them.
* Signal path and signs: the project's block contracts (doc/design.md) and the architecture's
* "Signal path". Ports:
*   VDD VSS     1.71 to 1.89 V, one domain for analog and logic
*   VREF        DAC reference, 1.2 V from the chip
*   IBIAS       5 uA sunk from the bench's current source
*   INP INN     differential input, common mode 0.9 V, FS = +/-636.4 mV
*   CLK         16 MHz
*   RST_N       active-low reset
*   DOUT6..DOUT0   code 0..127; the code sampled at a rising CLK edge appears after the next one
.subckt thinring_dsm VDD VSS VREF IBIAS INP INN CLK RST_N DOUT6 DOUT5 DOUT4 DOUT3 DOUT2
+ DOUT1 DOUT0

* Bias: reference diode and mirrors (VBN, VBP), summing-node level VCMX; a start-up boost while
* RST is high.
xbias IBIAS VBN VBP VCMX VDD VSS RST RSTB bias

* Input chopper: CH = 0 straight, CH = 1 crossed (f_CH = f_CLK/8); RST shorts AP to AN.
xchop INP INN CH CHB RST RSTB AP AN VDD VSS chop_in

* Capacitive summing network: 240 input units and 127 DAC units per side, R_b to VCMX.
xcnet AP AN BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10 BP9 BP8 BP7 BP6 BP5
+ BP4 BP3 BP2 BP1 BP0 BN17 BN16 BN15 BN14 BN13 BN12 BN11 BN10 BN9 BN8
+ BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VCMX RST VXP VXN VSS cnet

* DAC drivers on VREF: one inverter per line and side.
xdac DP17 DP16 DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4
+ DP3 DP2 DP1 DP0 DN17 DN16 DN15 DN14 DN13 DN12 DN11 DN10 DN9 DN8 DN7
+ DN6 DN5 DN4 DN3 DN2 DN1 DN0 BP17 BP16 BP15 BP14 BP13 BP12 BP11 BP10
+ BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN17 BN16 BN15 BN14 BN13
+ BN12 BN11 BN10 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 VREF VDD VSS
+ dacdrv

* Transconductor with demodulator and guard: O1 to cco1, O2 (feed-forward) to cco2.
xgm VXP VXN CH CHB GUARD GUARDB VBP VBN O1P O1N O2P O2N VDD VSS gm

* First integrator: N = 5 ring pair, XOR phase detectors PD.
xcco1 O1P O1N RST RSTB PD4 PD3 PD2 PD1 PD0 VDD VSS cco1

* PWM steering of the first integrator's phase into the second.
xpwm PD4 PD3 PD2 PD1 PD0 VBP O2P O2N VDD VSS pwmdac

* Second integrator and quantiser core: two matched 15-stage rings, taps TA and TB.
xcco2 O2P O2N RST RSTB VBP TA14 TA13 TA12 TA11 TA10 TA9 TA8 TA7 TA6 TA5 TA4
+ TA3 TA2 TA1 TA0 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4
+ TB3 TB2 TB1 TB0 VDD VSS cco2

* Detector logic: extended-phase detection, blanking window, sampling, DAC lines, chop, reset.
xlogic TA14 TA13 TA12 TA11 TA10 TA9 TA8 TA7 TA6 TA5 TA4 TA3 TA2 TA1
+ TA0 TB14 TB13 TB12 TB11 TB10 TB9 TB8 TB7 TB6 TB5 TB4 TB3 TB2 TB1
+ TB0 CLK RST_N DP17 DP16 DP15 DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6
+ DP5 DP4 DP3 DP2 DP1 DP0 DN17 DN16 DN15 DN14 DN13 DN12 DN11 DN10 DN9
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CH CHB GUARD GUARDB RST RSTB DOUT6 DOUT5
+ DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 VDD VSS dsm_logic

* Estimated wire loads between blocks (about 0.1 fF/um of metal 2): dropped when the top is drawn.
* Taps from cco2 to the logic, about 50 um each.
Cw_TA0 TA0 VSS 5f
Cw_TA1 TA1 VSS 5f
Cw_TA2 TA2 VSS 5f
Cw_TA3 TA3 VSS 5f
Cw_TA4 TA4 VSS 5f
Cw_TA5 TA5 VSS 5f
Cw_TA6 TA6 VSS 5f
Cw_TA7 TA7 VSS 5f
Cw_TA8 TA8 VSS 5f
Cw_TA9 TA9 VSS 5f
Cw_TA10 TA10 VSS 5f
Cw_TA11 TA11 VSS 5f
Cw_TA12 TA12 VSS 5f
Cw_TA13 TA13 VSS 5f
Cw_TA14 TA14 VSS 5f
Cw_TB0 TB0 VSS 5f
Cw_TB1 TB1 VSS 5f
Cw_TB2 TB2 VSS 5f
Cw_TB3 TB3 VSS 5f
Cw_TB4 TB4 VSS 5f
Cw_TB5 TB5 VSS 5f
Cw_TB6 TB6 VSS 5f
Cw_TB7 TB7 VSS 5f
Cw_TB8 TB8 VSS 5f
Cw_TB9 TB9 VSS 5f
Cw_TB10 TB10 VSS 5f
Cw_TB11 TB11 VSS 5f
Cw_TB12 TB12 VSS 5f
Cw_TB13 TB13 VSS 5f
Cw_TB14 TB14 VSS 5f
* DAC lines from the logic to the drivers, about 100 um each.
Cw_DP0 DP0 VSS 10f
Cw_DP1 DP1 VSS 10f
Cw_DP2 DP2 VSS 10f
Cw_DP3 DP3 VSS 10f
Cw_DP4 DP4 VSS 10f
Cw_DP5 DP5 VSS 10f
Cw_DP6 DP6 VSS 10f
Cw_DP7 DP7 VSS 10f
Cw_DP8 DP8 VSS 10f
Cw_DP9 DP9 VSS 10f
Cw_DP10 DP10 VSS 10f
Cw_DP11 DP11 VSS 10f
Cw_DP12 DP12 VSS 10f
Cw_DP13 DP13 VSS 10f
Cw_DP14 DP14 VSS 10f
Cw_DP15 DP15 VSS 10f
Cw_DP16 DP16 VSS 10f
Cw_DP17 DP17 VSS 10f
Cw_DN0 DN0 VSS 10f
Cw_DN1 DN1 VSS 10f
Cw_DN2 DN2 VSS 10f
Cw_DN3 DN3 VSS 10f
Cw_DN4 DN4 VSS 10f
Cw_DN5 DN5 VSS 10f
Cw_DN6 DN6 VSS 10f
Cw_DN7 DN7 VSS 10f
Cw_DN8 DN8 VSS 10f
Cw_DN9 DN9 VSS 10f
Cw_DN10 DN10 VSS 10f
Cw_DN11 DN11 VSS 10f
Cw_DN12 DN12 VSS 10f
Cw_DN13 DN13 VSS 10f
Cw_DN14 DN14 VSS 10f
Cw_DN15 DN15 VSS 10f
Cw_DN16 DN16 VSS 10f
Cw_DN17 DN17 VSS 10f
* Chopper and guard lines run to chop_in, cnet's neighbour gm, about 200 um each.
Cw_CH CH VSS 20f
Cw_CHB CHB VSS 20f
Cw_GUARD GUARD VSS 20f
Cw_GUARDB GUARDB VSS 20f
.ends thinring_dsm
