# thinring_dsm: block contracts and loop numbers

This page fixes what each leaf cell promises the others: ports, signs, levels and the first-cut
numbers at the typical corner (tt, 1.8 V, 27 C). The architecture it refines is the project's plan
(architecture and budgets, "Signal path" and "Leaf cells"); the reasons for the loop numbers are in
"Loop" below. Every figure here is a design target, not a result; results are in the README with
the run that made them.

## Timing of one clock period (T = 62.5 ns, 16 MHz)

```
CLK      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________/‾‾‾‾
WIN          /‾‾\ 2 ns blanking window: EPD events deferred
SCLK          ↑ about 1.2 ns: the 18 sampling flops take the phase lines and the count
DP/DN         x new registered code on the DAC (NRZ), chopped by CH; DN = NOT DP, one inverter later
DOUT     the code sampled after the previous rising edge, from 1.3 to 1.6 ns after each falling
         edge (DOUT's latches follow the sampling flops while SCLK is low)
GUARD    ‾‾‾‾\_______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____   high while CLK is low
CH       changes only on falling CLK edges, every 4th one (f_CH = f_CLK/8 = 2 MHz)
```

GUARD steers the transconductor's signal currents off the rings while CLK is low, so the
integrators see gm's error only while CLK is high (pwmdac, which feeds cco2 directly, drives it
in both phases). It never touches the rings' input nodes O1P/O1N and O2P/O2N: the charge that
the error put on them while CLK was high passes on into the rings while the guard is shut (the
earlier guard shorted the nodes and threw most of it away, DR-28). Inside gm the O2 pair's nodes
Q2P/Q2N and the O1 limiter's drains L1P/L1N go to dummy diodes (DM2, DM1) in the guard, and two
CM sources of half the limiter tail each take the limiter's place on Q1P/Q1N, so cco1's DC
current stays about the same in both phases (1.742 uA a ring with the guard open, 1.769 with it
shut, at tt: a hand run of the gm bench's deck with GUARD high). The guard covers every CH edge
for T/2 = 31 ns, more than the 8 time constants of the input network (about 21 ns, DR-2), and it
falls in every period alike, so every code has the same weight in the loop (no chop-rate folding
of quantisation noise into the band). The price is half the integration time: the gains below
include it. What still drives cco1 while the guard is shut (the sources of its DC current) is
noise with no signal beside it; the noise bench measures it (guard_o1.txt) and its post adds it,
so those sources run at a large overdrive from their own bias VBPL.

## Signs (CH = 0; CH = 1 swaps input, DAC and demodulator together)

- Input: positive input is V(INP) − V(INN) > 0. chop_in: CH = 0 gives AP = INP, AN = INN; CH = 1
  gives AP = INN, AN = INP.
- DAC: line k high (DP_k = 1) puts the p-side bottom plates of line k at 0 V and the n-side at VREF
  (dacdrv inverts, on VREF). DP = sample XOR CH, DN = NOT DP. A high code pulls VXP down.
- gm: VXP − VXN > 0 (input above the DAC) makes I(O2P) > I(O2N) and I(O1P) > I(O1N) (currents
  into the ring nodes).
- cco2: I(O2P) > I(O2N) makes ring A faster; the code rises as ring A leads ring B more.
- cco1: I(O1P) > I(O1N) makes its ring A faster; PD duty rises with A's lead.
- pwmdac: PD_k = 1 steers its share of I_pwm into O2P (ring A of cco2), else into O2N; a balance
  unit of I_pwm/5 always into O2P, so the steered current nets to zero at XOR duty 0.4, cco1's
  phase at release (its ring B parked 0.2 cycle from ring A).

## The code

Φ_k = TA_k XOR TB_k (k = 0..14, same ring position in both rings), Σ = number of Φ_k high.
lead = 1 when ring B leads ring A (phase difference of cco2 modulo one cycle in (0.5, 1)). It is
taken at the edges of taps 0, 5 and 10 of both rings (six edges a ring a cycle, five stages
apart): ring A's rising tap k takes TB_k, its falling tap k NOT TB_k; ring B's rising tap k takes
NOT TA_k, its falling tap k TA_k (two flops a ring take them: one on the rising tap edges, one on
the falling ones, each clocked by the ring's parity T0 ^ T5 ^ T10 and fed the other ring's tap
through a one-of-three selector). Each sample is written into lead's latch a fixed eleven delay
cells after its edge (about 4.3 ns at tt, about 2.4 ns at ss_1v71_m40 and ff_1v89_125), the same for both
rings, so that writes land in the order of their samples and the newest wins; the faster ring's
edges bound the update interval at T_fast/6 (DR-21). The count's event lasts about 2 ns (Q5
reaches the request through four delay cells, DR-15), except one cut short by the window's opening. cnt = {Q7,Q6,Q5},
Q5 = lead except while a request is in flight. U_k = Φ_k XOR Q5, code = 16·cnt + ΣU: 0..127,
mid-scale 63.5 at zero phase difference (cnt 3|4). DAC lines: DP[14:0] = U (one unit each),
DP[15] = Q5 (16 units), DP[16] = Q6 (32), DP[17] = Q7 (64), each XOR CH.

## Cells and ports (xschem pin order is the order below)

| cell | ports | notes |
|---|---|---|
| bias | IBIAS VBN VBP VCMX VDD VSS RST RSTB | IBIAS: diode that sinks the bench's 5 uA. Unit sink: nfet_01v8 W=1 L=4, gate on VBN, 1 uA. Unit source: pfet_01v8 W=2 L=4, gate on VBP, source on VDD, 1 uA. VCMX about 0.58 V at tt, stiff enough for the cnet resistors' microamps. While RST is high a start-up boost doubles the slew of VBP, VBN and VY with a second source and diode of the same units on each (no current once released): VBP within 5 mV of its level by 0.8 us at every corner. |
| chop_in | INP INN CH CHB RST RSTB AP AN VDD VSS | 4 low-Vt transmission gates (nfet_01v8_lvt 24/0.15, pfet_01v8_lvt 72/0.35), R_on ≤ 500 Ω over 0.42 to 1.38 V at every corner (246 Ω at most, ss_1v71_m40); driven by two local inverters (CHBL = NOT CH, CHL = NOT CHB), so CH and CHB each carry one inverter's gate; RST shorts AP to AN (low-Vt 40/0.15 and 120/0.35) |
| cnet | AP AN BP[17:0] BN[17:0] VCMX RST VXP VXN VSS | per side 240 C_in units on AP/AN, 15+16+32+64 DAC units; every unit its own cap_mim_m3_1 instance (about 20 fF); R_b of res_xhigh_po to VCMX; RST parks VX at VCMX |
| dacdrv | DP[17:0] DN[17:0] BP[17:0] BN[17:0] VREF VDD VSS | one inverter on VREF per line and side (n-well on VREF), sized per load |
| gm | VXP VXN CH CHB GUARD GUARDB VBP VBN O1P O1N O2P O2N VDD VSS | PMOS pair(s), NMOS current-source loads ahead of the demodulator; demodulator swaps with CH; GUARD steers the signal currents into dummy nodes and leaves O1P/O1N and O2P/O2N alone |
| cco1 | O1P O1N RST RSTB PD[4:0] VDD VSS | N = 5 pair; rings fed only from O1P/O1N; RST stops both, ring B 0.2 cycle from ring A (stage 3 against stage 0; XOR duty 0.4) |
| pwmdac | PD[4:0] VBP O2P O2N VDD VSS | 5 steering cells of I_pwm/5 and a balance unit of I_pwm/5 into O2P: net 2·I_pwm·(duty - 0.4) |
| cco2 | O2P O2N RST RSTB VBP TA[14:0] TB[14:0] VDD VSS | two matched 15-stage current-starved rings, their current sources from VBP, tap restorers to full-swing VDD logic; RST stops both rings at phase difference 0 |
| dsm_logic | TA[14:0] TB[14:0] CLK RST_N DP[17:0] DN[17:0] CH CHB GUARD GUARDB RST RSTB DOUT[6:0] VDD VSS | SystemVerilog (rtl/), mapped by Yosys to sky130_fd_sc_hd, written as SPICE by make |

RST is high while RST_N is low and falls on the first rising CLK edge after RST_N rises (DR-7);
GUARD is also high during reset. In reset chop_in shorts AP to AN and cnet parks VX at VCMX, so
the charge left on the summing nodes at release is that of zero input against the DAC's
mid-scale reset code. (A release with the input at -90% FS and VX parked against the real input
left that 0.9 FS of error on VX as a differential offset of about 0.36 V, which only R_b·C_tot,
about 23 us, removes; chopped, it saturated gm every half chop period.)

## Loop (tt)

Error at the summing nodes: VXP − VXN = (C_in/C_tot)·(V_in − V_DAC), C_in/C_tot ≈ 4.8/7.6, so one
full scale of error is about 0.40 V and one code (FS/63.5) about 6.3 mV.

- First-order (feed-forward) path, while CLK is high (31.25 ns a period): gm's O2 path, 102 uS
  bounded at ±11.8 uA (gm bench, tt, `signoff sim ... gm`) into cco2's 0.99 MHz/uA (cco bench,
  tt): about 100 MHz/V. Its own 12 uA tail bounds the difference at about ±12 MHz; its 6 uA sinks
  a side take the half-tail, so it feeds cco2 no DC. The first cut's 6 uA tail (56 uS) slewed the
  step too slowly at ss and ff (DR-26), and the loop model with each corner's measured block
  numbers chose 12 uA with pwmdac's 5 uA.
- Second-order path: gm's O1 path, 62 uA/V bounded at ±1.13 uA, into cco1's 0.62 MHz/uA:
  about 39 MHz/V of Δf1, bounded at about ±0.7 MHz (DR-6). PWM from 5 XOR taps, I_pwm = 5 uA
  (one unit a cell): Δf2 up to about ±5 MHz at the ends of the XOR range.
- Summing node: a_vx = 0.318 V per full scale of error at tt (the network's parasitic
  capacitance makes C_in/C_tot about 0.50, not the 0.63 planned): 0.3181 / 0.3345 / 0.2958 V/FS
  at tt / ss_1v71_m40 / ff_1v89_125, the mean of 0, 0.1, 0.5 and 0.9 FS on the avx bench
  (benches/avx.sp: chop_in, cnet, dacdrv and gm on transistors, the logic's chop divider and DAC
  gates of kit cells, 1 kOhm sources; schematic, `signoff sim` with the bench added to the
  configuration). After a chop edge VXP - VXN settles with a time constant of 2.6 to 3.8 ns at
  0.1 to 0.9 FS at every corner (1 kOhm and the node's capacitance: wider switches do not shorten
  it), 3.7 to 4.7 ns at 0 FS.
- Loop model (model/thinring_model.py, detector timing and each corner's block numbers, model
  figures): ramp 1.52 / 1.49 / 4.08% FS and step error at clock 24 0.16 / 0.24 / 3.70% FS at tt /
  ss_1v71_m40 / ff_1v89_125. At ff_1v89_125 the loop is too slow with any O2 bound and pwmdac
  current: f2 falls to about 6.5 MHz and the O1 path's gain gm1·K1 to about 16 MHz/V (39 at tt),
  so its rows stay open there (signoff/pending).
- cco2: f2 ≈ 9.4 MHz per ring at tt, 8.9 at ss_1v71_m40, 6.5 at ff_1v89_125 (freq bench, before
  the O2 and pwmdac change, which keeps each ring's mean current); 0.99, 0.80 and 0.79 MHz per uA.
  Since then the stage has a break-before-make pull-up and carries the drawing's wire: 8.77 /
  8.31 / 7.74 MHz at 10 uA a ring and 1.085 / 0.893 / 1.064 MHz per uA at tt / ss_1v71_m40 /
  ff_1v89_125 (cco bench); the freq bench and the model's corner numbers are not rerun with it.
- The rings' input nodes: the guard leaves O1P/O1N and O2P/O2N alone, so the charge the error
  puts on them while CLK is high passes into the rings while the guard is shut. guard_gain
  (`make guard-gain C=...`, codes 61 and 66, schematic) reads the O1 path at 0.946 / 1.15 / 0.935
  and the O2 path at 0.943 / 1.16 / 0.889 of what instant input nodes would pass (the gm bench's
  gains and bounds times the rings' MHz per uA, while CLK is high) at tt / ss_1v71_m40 /
  ff_1v89_125, and fits the nodes' relaxation while the guard is shut: tau1 57 / 54 / 63 ns (cco1),
  tau2 33 / 29 / 38 ns (cco2), in the loop model's CORNERS. Above 1 at ss_1v71_m40 on both paths
  alike: the deck drives VX through the DAC, and the model's a_vx there comes through chop_in,
  which settles slowly at that corner (DR-31). The same deck with the guard held open (gm driving
  in both halves; hand runs at tt and ff_1v89_125) reads 0.516 / 0.527 (O1) and 0.510 / 0.525
  (O2) of that with the guard running: the guard passes all of its half period, and the 0.889 at
  ff_1v89_125 is the block numbers' (the O2 path reads 0.847 of static there with no guard at
  all). The earlier guard shorted the nodes: 0.195 of the O1 path at tt (doc/failures.md).
- pwmdac feeds O2P/O2N directly, so it now drives cco2 in both halves of the period (the earlier
  guard's short cancelled its difference while CLK was low): at 5 uA the loop model reads a step
  error of 3.58% FS at clock 24 and 73.2 dB SNDR at ss_1v71_m40, against 1.02% FS and 83.4 dB at
  2.5 uA (the same mean drive as before) and 1.61% FS and 82.2 dB at 3.5 uA. pwmdac's cells are
  now stacks of two VBP units: 2.38 / 2.36 / 2.40 uA in all at tt / ss_1v71_m40 / ff_1v89_125 (a DC
  deck of pwmdac alone); with every present block number the model reads a step error of 0.04 /
  0.63 / 1.93% FS and 83.3 / 81.0 / 79.7 dB.
- cco1: f1 ≈ 1.07 MHz per ring at tt, N = 5: 2N·f1 = 10.7 MHz, between multiples of f_CH. With
  pwmdac of stacked units and the taps loaded by the logic's cells the freq bench reads f2 10.02 /
  9.07 / 9.14 MHz at tt / ss_1v71_m40 / ff_1v89_125, and the nearest low-order ratio 0.22% (f2 on
  5 f_CH) / 1.94% (PWM on f_CH) / 4.75% away, against DR-4's 3% (signoff/pending).
