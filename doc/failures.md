# Design failures met on the way

Each entry: what failed, its cause, and the fix. Figures name the run that showed them.

## The whole circuit's simulation cost (first estimate)
- Seen: a timing probe of two 15-stage rings of kit inverters with 100 kit flip-flops beside them
  took 500 s of ngspice for 0.5 us (tt); the rings alone took 3 s. About 5 to 9 us per transistor
  per Newton iteration, with the maximum time step held at 0.1 ns by the .tran step.
- Cause: every kit-cell transistor is evaluated at every time step, quiet or not, and a 0.1 ns
  .tran step forced 10 time points per ns.
- Fix: the benches let the rings' edges set the time step (`.tran 0.5n ... 0 1n`), use
  `.option bypass=1 klu` in transients (not in .noise), and the logic keeps little at ring rate.

## Loop gain of the second-order path (model)
- Seen: with the first numbers of the block contracts (cco1 25 MHz/V, PWM ±1.25 MHz), the loop
  model's ramp error was 1.5 to 1.6% FS, near the 2% FS row, almost all of it at the ramp's start.
- Cause: a slow second-order path: cco1 took tens of clocks to build the phase that the ramp
  needs, and the first-order path alone lags a ramp.
- Fix: cco1 55 MHz/V and PWM ±3 MHz (model: 0.73% FS, `python3 model/thinring_model.py`).

## Input pair threshold (gm, schematic, tt)
- Seen: with pfet_01v8 in the input pair, |Vgs| was about 1 V and the tail node near 1.45 V,
  too little headroom for the tail source at 1.71 V with VX at 0.5 V.
- Cause: the standard pfet's threshold at the pair's low current density.
- Fix: pfet_01v8_lvt for the pair.

## Gain against bound of a plain pair (gm, schematic, tt)
- Seen: the ratio of a pair's transconductance to its saturated current is (gm/Id)/2, at most
  about 9.5 /V for this kit's pfet_01v8_lvt; the O1 path needs about 37 /V (47 uA/V bounded at
  1.2 uA) and the O2 path 14 /V.
- Cause: the bound and the gain come from the same tail current in a plain pair.
- Fix: the O1 path is a diode stage with a bleed (voltage gain) driving a small pair whose tail
  sets the bound. The O2 path keeps its gain, so its bound is ±18.5 uA, not 9 to 11 (gm bench,
  tt); the loop model tolerates the larger bound (faster slew).

## Mirror ratios from scaled widths (bias, schematic, tt)
- Seen: a W=20 pfet beside a W=2 unit gave 7.5 uA for 10 uA expected; mirror ratios 12 to 25% off.
- Cause: narrow-width effects at W = 1 and 2 um in the kit's binned models.
- Fix: every mirror is built of unit instances, so ratios are counts.

## res_xhigh_po makes no noise in .noise (noise bench, tt)
- Seen: 1.9 nV/√Hz from R_b where 4kTR of 2.95 MΩ gives 221 nV/√Hz.
- Cause: the kit's resistor body is a behavioural element that ngspice's .noise leaves silent.
- Fix: the noise bench adds 4kT/R_b as a stated estimate (a plain resistor whose conductance a
  noiseless controlled source cancels).

## Bench measures against a deck parameter (oscillator benches, tt)
- Seen: every measure of the first cco bench failed.
- Cause: a `.control` block does not see `.param vdd`.
- Fix: the deck measures v(vdd) into a vector and takes its thresholds from that.

## Bracketed net names in ngspice's front end (oscillator and whole-circuit benches)
- Seen: `wrdata` and `.save` refuse or misread v(xc1.tA[0]) and v(dout[6]) ("bad v() syntax",
  "vector not available"): ngspice reads the brackets as a vector index.
- Fix: the top level names its nets without brackets (TA0 .. TA14, DOUT6 .. DOUT0); the freq
  post takes f1 from the PD0 line.

## A restorer that loads its ring (cco2, schematic, tt)
- Seen: a weak restorer of L = 4 on each tap dropped f2 from about 10 to under 5 MHz.
- Cause: the restorer's gate was a large share of the stage's load.
- Fix: restorer L = 2, and the frequency set by the ring inverters' L.

## Taps bunched in pairs (cco2 and cco1, schematic, tt)
- Seen: with only the pull-down starved, rising edges were fast and the taps bunched in pairs:
  uneven code steps in cco2 and uneven PWM steps from cco1.
- Cause: one starved edge per stage.
- Fix: both edges starved (a pfet starving device mirrored from the same current). Cost about
  8 uA and raised the ring-to-ring mismatch sigma from 0.74 to 0.88% (30 samples, cco bench).

## f2 near 3/5 of the clock (freq bench, tt)
- Seen: the first sizing put f2 at 9.75 MHz, 1.6% from 3/5·f_CLK and 2.5% from 5·f_CH (DR-4).
- Fix: f2 retuned to 9.0 MHz at the operating point (freq bench: 5.86% from the nearest ratio).

## Window too short on transistors (logic, logic_gate bench, tt)
- Seen: three slow delay cells and a short one gave a 1.36 ns window at tt and 1.08 ns at ff.
- Cause: the kit's Liberty delays for the delay cells are about 40% above what their
  transistors do in ngspice here.
- Fix: five slow cells and a short one: 2.06 ns at tt (logic_gate bench, signoff sim), 1.67 ns
  at ff (hand run); the Icarus delay models use the delays measured on transistors.

## Reset never released in the whole circuit (logic netlist, whole-circuit run, tt)
- Seen: GUARD stuck high, the rings stopped, DOUT stuck at 64, 278 to 320 uA from VDD.
- Cause: the RTL net rstb and the port RSTB became one SPICE node (SPICE ignores case), so the
  reset buffer drove its own input and held the reset.
- Fix: the netlister keeps node names unique regardless of case, with a test.

## Event gate folded by synthesis (logic)
- Seen: Yosys folded the request XORs and the event gate into a two-level form that could
  glitch the counter's clock.
- Fix: the request XORs and the event gate are kit cells instantiated in the RTL.

## Bias start-up slower than the reset (whole-circuit run, tt)
- Seen: VBP took over 3 us to settle after power-up with 2 uA in its diode; VCMX followed it.
- Cause: about 150 pfet unit gates (about 10 pF) on VBP, slewed by 2 uA.
- Fix: the VBP and VBN diodes at 10 and 4 uA (VBP settles in about 0.8 us, VCMX in about
  1.2 us); the whole-circuit benches hold reset for 1 us.

## Summing nodes parked against the real input (whole-circuit run, tt)
- Seen: after a release with the input at -90% FS, VXP - VXN sat about 0.28 V apart on
  average, gm saturated every half chop period and the code wandered to the rails.
- Cause: parking VX at VCMX during reset while the input was at -90% FS and the DAC at its
  mid-scale reset code stored that 0.9 FS of error on the summing nodes; once the loop
  balanced, it stayed as a differential offset that only R_b·C_tot (about 23 us) removes, and
  the demodulator turned it into a full-scale square wave at f_CH.
- Fix: chop_in shorts AP to AN while RST is high, so the stored charge is that of zero input
  against the mid-scale code; the input then enters as an ordinary step after release.

## Reset short too weak against the sources (chop_in, whole-circuit run, tt)
- Seen: in reset AP and AN sat at 0.71 and 1.06 V with the input at -90% FS: the first short
  (nfet W=1, pfet W=3) lost against the 1 kOhm sources driving through the chopper gates, and
  the release still stored about 0.13 V of differential offset on VX.
- Fix: the short is nfet W=20 with pfet W=60 (about 60 Ohm): AP - AN is left at about 3% of
  the input.

## Summing nodes parked at an unsettled VCMX (bias and gm, whole-circuit run, tt)
- Seen: at the release VX sat at 0.38 V where VCMX settles at 0.58 V, and the O2 path gave
  about a sixth of its bound (cco2 frequency difference about 3 MHz where 28 MHz was expected).
- Cause: VCMX charged the whole summing network (about 17 pF through the reset switches) from
  a branch of 4 uA, so it was still low when reset ended; VX then keeps that level for R_b·C_tot
  (about 23 us), and with the pair's sources low the O2 tap ran out of headroom.
- Fix: the VY branch runs at 12 uA (three times, same densities, same VCMX) and the benches
  hold reset for 2 us after the supply ramp.

## The extended-phase count lost at full slew (whole-circuit run, tt)
- Seen: after the release with the input at -90% FS the code ran 63, 54, 63, 0, 127, 126, 120
  (functional run of the ramp's start, schematic, tt): the count slipped by whole half-cycles.
- Cause: gm's O2 path swung cco2's frequency difference by up to about 28 MHz (its bound was
  ±27 uA: the O2 tap shared the tail with the O1 tap, and in saturation the O1 tap's preamp
  load pushed the whole half-tail into the O2 tap). The detector's lead flip-flops follow ring A's tap 0
  only, so lead lags the phase by up to half a ring period; a phase that moves more than half a
  cycle in that time passes the next fold before the request is served, and the direction latch
  then serves it the wrong way.
- Fix (first step): the O2 tap has a tail of its own (6 uA), which bounds the difference at about
  6 uA (6 MHz) with gm2 at 56 uS; pwmdac raised to 2.5 uA to keep the loop's second-order gain
  (loop model: ramp 1.3% FS, step within 2% FS at clock 24). Still open: a lead that follows
  more tap pairs, so that the count keeps up with any slew (the second review's case 2).

## The noise row taken as the larger of the two paths (noise post, ss)
- Seen: with the O2 tap on its small tail, the O2 path's own input-referred figure was 30.1 uV at
  ss_1v71_m40 while the O1 path's was 19.4 uV.
- Cause: the row took the larger of the two, but in the band the O1 path's double integration
  carries the loop's gain: the O2 path's noise reaches the output divided by the paths' gain
  ratio (about 9 to 6 at 125 kHz, more below).
- Fix: the post adds the O2 path's figure times the paths' gain ratio at 125 kHz (an upper bound)
  to the O1 path's, in power; both paths' own figures are still printed (13.6, 19.6 and 25.0 uV
  at tt, ss_1v71_m40 and ff_1v89_125, schematic, `signoff sim ... noise`).

## Start-up at zero input drifts and slips (make startup, schematic, tt) — open
- Seen: after a 1 us reset at zero input the code drifted from 63 to 56 over 25 clocks; with
  cco1's ring B kicked by an .ic it jumped from 56 to 3 and stayed near the rail (8-cycle
  averages at clock 24: 58.8, 5.1, 58.5, 58.6 code for the four kick cases).
- Cause, not yet confirmed: at zero input cco2's rings sit near phase difference 0, where the
  lead flip-flops sample TB0 at TA0's edges that nearly coincide; the Icarus bench has no
  metastability, and the transistor circuit can serve a request from a metastable lead. The
  drift at zero input points also to an offset in the O1 path (VCMX is not settled after 1 us).
- Next: a lead from more tap pairs with a proper synchroniser, and the reset long enough for the
  bias (the benches use 2 us).

## The planted fault stopped reaching its row (signoff faults check, clean clone)
- Seen: the first planted slip (gm's O1 tap drawn 8 um instead of 800 um) left the noise row at
  20.5 to 26.4 uV once the O1 tap carried the whole 46 uA tail: no item went from pass to fail.
- Fix: the planted slip is now the pair's tail written as 5 units instead of 46 (noise 33.5 uV at
  tt and 75.3 uV at ss_1v71_m40 with it, `signoff sim ... noise` on a patched copy).

## The step bench never ran under signoff run (clean clone)
- Seen: `signoff run` reported "schematic of dsm_logic: there is no file
  build/xschem/dsm_logic.spice" for the step and start-up rows, while `signoff sim` ran the deck.
- Cause: a deck's supplies are traced through its cells' ports, which signoff reads from each
  cell's schematic; the logic cell had only its netlist key, so the library's schematic pattern
  was tried.
- Fix: the logic cell's netlist is also named as its schematic.

## Ring taps bunched in pairs, second time (cco2, schematic, tt; design review DR-16)
- Seen: with both edges starved the taps still came in pairs: TA14 to TA0 about 1 ns and TA0 to
  TA1 about 6 ns after TA0 rose, where T2/30 is about 4 ns (tap intervals 1.25 and 6.96 ns,
  ratio 0.31 to 1.71 to T2/30; hand run of the cco bench at tt without mismatch, stage 4's nodes
  saved).
- Cause, from the stage's nodes: the starving currents were equal (2.45 and 2.46 uA), but (1)
  each stage switches at about 0.73 V, not at mid-swing: its pfet turns on at Vin 0.76 V and its
  nfet at 0.71 V, and the side that turns on wins at once because the holding side's starving
  device sits in triode with no current; at 0.9 V a stage's fall delay was 2.4 ns and its rise
  delay 5.9 ns. (2) The tap restorer (W=0.42 L=2 both, the pfet three times weaker) added 0.6 ns
  to rising and 5.2 ns to falling taps. (3) Stage 0's series reset switch between its inverter
  and its starving device added a precharged node whose charge made its falling edge about
  0.8 ns fast.
- Fix: the restorer is the ring's pfet (W=2 L=0.44) over a narrow nfet (W=0.7 L=0.44), whose
  threshold (about 0.78 V at tt) is where a stage's rising and falling outputs are equally
  spaced, with like drive both ways; stage 0's reset switch moved under its starving device;
  the ring inverters' L from 0.44 to 0.55 to give back the restorer's smaller gate load. Tap
  intervals over T2/30 (cco bench, schematic, no mismatch): 0.943 to 1.064 at tt, 0.983 to 1.049
  at ss_1v71_m40, 0.957 to 1.051 at ff_1v89_125; f2 8.26 MHz at 10 uA (was 8.18), gain 0.99 MHz
  per uA at tt (was 1.07 on the same bench).

## The drawn pair runs at half its frequency (cco2, extracted, tt) — open
- Seen: the first drawing (layout/cco2.tcl; DRC clean, LVS match) runs at 4.77 MHz where the
  schematic runs at 8.26 MHz (cco bench at tt, `signoff run signoff/cco2.toml`); gain 0.52 MHz
  per uA; tap intervals 0.887 to 1.275 of T2/30, the widest after stage 0, whose node carries
  2.5 fF more wire.
- Cause: a stage switches only about 10 fF at 2.5 uA an edge (f = I/(2 N C VDD)): adding 2 fF
  to every stage node in the schematic drops f2 from 8.23 to 6.84 MHz and 4 fF to 5.86 MHz (hand
  runs at tt). The drawing puts 7.8 fF of wire on each stage node (10.3 fF on stage 0's): metal3
  lines through the slice, a 16 um track to the stage two slices on, metal2 stubs. The schematic
  carried estimated wire loads on the taps only, none on the stage nodes.
  Extracted at the corners: 4.54 MHz (ss_1v71_m40), 3.64 MHz (ff_1v89_125); ring mismatch
  mean -/+ 3 sigma -2.69 / +3.02 % over 30 samples (schematic: -2.64 / +2.63 %).
- Next: the stage nodes' wire estimate in the schematic and the stage re-sized with it, then a
  drawing that meets the estimate. Hand runs at tt with the drawn wire as estimate (7.8 fF a
  node): inverters L=0.15 and a restorer of W=1 / 0.42, L=0.15 give 9.05 MHz with even taps but
  1.58 MHz per uA; with about 2.5 fF a node (a compact core) inverters L=0.42 give 8.17 MHz,
  1.07 MHz per uA, taps 0.944 to 1.081. Stage 0's extra wire (its reset pfet's drain) must go.

## Lead retimed by the sampling ring's own stages (detector, loop model and epd bench, tt)
- Seen: the first lead from taps 0, 5 and 10 of both rings wrote each sample two stages of its
  own ring after the edge, and a ring wrote only when its own value changed. The epd bench on
  that logic (schematic, tt, default tolerances with a 1 ns step) gave 27 slips: one 32-code slip
  after a full-slew peak, 16 in the dither about 63|64. The loop model with the same timing
  tracked only 9.75 / 9.25 / 6.75 MHz of frequency difference at tt / ss_1v71_m40 / ff_1v89_125.
- Cause: at full slew the slow ring's stages are long (17 to 67 ns), so its sample landed after a
  fresher one of the fast ring; when it was a change for the slow ring it overwrote lead, and
  the fast ring, whose own value had not changed, did not write it back until the next fold.
- Fix: every sample is written a fixed eleven delay cells after its edge (about 4.3 ns at tt, at
  least 3 ns at every corner), the same for both rings, so writes land in the order of their
  samples and the last write wins (loop model: 18.75 / 17.75 / 13.0 MHz tracked).

## Lead's latch raced in the zero-delay logic bench (Icarus, make test-logic)
- Seen: the Icarus bench ran out of memory at the first release of reset.
- Cause: both rings start together, so both rings' write pulses began and ended at the same
  instant with unlike values (a sample at a fold); a set-reset latch released from set and reset
  at once has no defined state, and with zero-delay gates it oscillated in one time step. On
  transistors the same release is a metastable race.
- Fix: a set wins over a reset while both are high (an o21ba gate on the reset), so a release
  together leaves a defined value; at a fold either value reads within one code.

## The loop slewed too slowly at ss and ff (loop model with each corner's numbers; DR-26)
- Seen: the loop model with each corner's measured block numbers and the detector's timing gave
  step errors at clock 24 of 6.1 / 9.0 / 7.8% FS at tt / ss_1v71_m40 / ff_1v89_125 with gm's
  O2 bound at 6 uA and pwmdac at 2.5 uA (the transistor step had shown about 2 codes a clock at
  ss and ff).
- Cause: cco2's gain is 0.80 MHz/uA at ss and ff (0.99 at tt), the summing node gives 0.32 V per
  full scale (0.40 planned), and the guard halves the integration time: the feed-forward path
  bounded at 6 uA could not move the phase 57 codes in 16 clocks.
- Fix: gm's O2 tail 12 uA with 6 uA sinks a side (no DC into cco2), pwmdac 5 uA: model step
  0.16 / 0.24% FS at tt / ss. At ff_1v89_125 no O2 bound and pwmdac current meets the step
  (best 3.1 to 3.7% FS): f2 falls to about 6.5 MHz and the O1 path's gain to 16 MHz/V there;
  open (signoff/pending).

## A 1 ns time step invents detector slips (epd bench, schematic, tt; DR-14, DR-22)
- Seen: the epd bench at default tolerances with a 1 ns maximum step gave 27 slips and 14 late
  clocks on the first three-tap detector, and the first cut's relaxed tolerances 37 and 19, where
  the same deck and cells with a 0.2 ns step gave 0 slips and 3 late clocks (worst sample 65
  codes and worst 8-cycle average 63.4 codes apart; `make epd-settings`, scripts/compare_runs.py).
- Cause: the detector's pulses of about 1 ns and less fall between time points of a 1 ns step.
- Fix: the epd bench runs at default tolerances with a 0.2 ns step, which cost only 1.2 times the
  1 ns step there (the rings' edges set the step: 3507 s against 2929 s). The whole-circuit ramp
  and step benches at first kept a 1 ns step, thought to be about 2.3 times cheaper there; measured
  later it is 1.1 to 1.3 times, and they too now run at 0.2 ns (below).

## A 1 ns step invented the fold error of the whole-circuit step (schematic, tt; DR-14, DR-22)
- Seen: the step bench at tt with a 1 ns maximum step read 14.6% FS at clock 24 after the step
  (121 then 0 two clocks after the step, and single samples of 95, 108 and 21 at zero input in
  the CI check's run); the same deck and cells with a 0.2 ns step read 1.14% FS, settled at clock
  16, no spike (run build/zi/step02, 3691 s, against 3393 s for the 1 ns run).
- Cause, shown on a 61-clock zero-input deck with the detector's nodes saved (lead, req, ev, wa,
  wb, g, sclk): at 1 ns the write pulses read 1.0 ns where 0.2 ns gives 1.33 ns, and the run made
  13 count events against 2, events the 0.2 ns run does not have (codes at zero input alike
  within 1 code; 1571 s against 2047 s). Even moving the first time point (the .tran step 0.05
  against 0.5 ns) removed the spikes: the 1 ns figures follow the time points, not the circuit.
- Fix: the whole-circuit benches (step, ramp, overload) run at default tolerances with a 0.2 ns
  step, the settings comparison's reference, which costs 1.1 to 1.3 times the 1 ns step there.
  The ramp still needs about 2.7 hours a corner (166 running clocks at about 55 s each at tt),
  more than CI allows: its rows stay pending.

## The guard's short throws away the rings' input-node charge (schematic, tt; DR-26)
- Seen: the loop slews and nulls more slowly on transistors than the loop model predicts from the
  blocks' static gains. The guard_gain deck (benches/guard_gain.sp, `make guard-gain C=tt`;
  front end, gm, cco1 and cco2 on transistors, the DAC held at codes 61 and 66, guard and chop
  running) gives 18.7 kHz of cco1 difference a code of error and 176 kHz of cco2's, against
  96 and 252 kHz from the gm bench's static gains, the rings' MHz per uA and the guard's half duty:
  the O1 path passes 0.195 of its drive, the O2 path 0.70.
- Cause (waveform of O1P - O1N over one period, code 61): while CLK is high the node difference
  ramps from 1.2 to 20 mV in 30 ns under gm's 0.94 uA (about 3 pF a node: the diode, the five
  starving gates and the PMOS mirror, all long for matching), and the guard's short dumps it at
  the falling edge (-5.2 uA through the short). The ring current follows its input node with
  tau = C/g, about 95 ns for cco1 and 14 ns for cco2 (the loop model's input-node lag fitted to
  the shares above), so most of what gm gives in a period never reaches the rings. cco1's own
  offset is -0.007 code on the same deck.
- Loop model with these lags (tau1 95 to 100 ns, tau2 15 ns, the node shorted every period):
  step 1.54 / 2.72 / 1.54% FS at tt / ss_1v71_m40 / ff_1v89_125 (0.16 / 0.24 / 3.70 without them).
- Next (not built): keep the short off the input nodes. For example a common-gate input at each
  ring pair's port, so that the guard's short zeroes the difference current at a low-impedance
  node while the diode behind keeps its charge and passes all of it on (the model's
  charge-keeping case: 0.24 / 0.16 / 4.69% FS). Faster nodes at the same matching are not
  available: tau grows as C times the overdrive over the current, and the mismatch falls only
  with the same area and overdrive.

## The code sits 1.5 codes below mid-scale at zero input (schematic, tt and ff_1v89_125; DR-7, DR-17)
- Seen: after reset at zero input the code settles to 61 to 63, 62.0 on average over clocks 16 to
  31 (mid-scale 63.5), at both a 1 ns and a 0.2 ns step: start-up 2.17% FS at clock 24 (row: 2).
  On the present cco2 (step bench, hand runs, 0.2 ns, bypass=0): start-up 2.36 / 0.20 / 3.54% FS
  at tt / ss_1v71_m40 / ff_1v89_125, idle code 61 to 62 at ff_1v89_125.
- Not the front end or cco1: held open loop at codes 63 and 64 the demodulated VX is +2.49 and
  -2.49 mV, and at 61 and 66 cco1's ring difference is +47.0 and -46.7 kHz (offset -0.007 code,
  guard_gain deck).
- Cause, on a 28-clock zero-input deck with the loop's nodes saved (benches/zero_in.sp, `make
  zero-in C=tt`, with the sampling clock's rework, 2605 s): the loop does not null VX. Over the integrating halves VX reads
  5.25 mV a code times (63.5 - code) with the chopper's sign, plus 2 mV that does not chop, and
  its demodulated mean is +8.4 mV (code 61.9 on average at clocks 8 to 26); O1P - O1N is positive
  in every integrating half from clock 5 on, so cco1 is still integrating: the XOR tap's duty
  rises from 0.376 (clock 4) to 0.402 (clock 13). Reset releases cco1's rings 0.2 cycle apart
  (ring B parked at stage 3: stage j of a 5-stage ring parks at j/10 of a cycle plus a half cycle
  for odd j, so a quarter cycle is not on offer), at XOR duty 0.4, while pwmdac nets to zero only
  at duty 0.5. The 1 uA (0.2 I_pwm) that pwmdac then pushes into O2N is held off by the O2 path,
  which needs 8.4 mV x 102 uS = 0.86 uA, i.e. the code 1.6 below mid-scale, until cco1 has moved
  0.05 cycle through the O1 path (which the guard's short cuts to a fifth: guard-charge). The
  loop model with the rings' input-node lag and the release at 0.2 shows the same: 62.7 / 63.1 /
  61.9 on average at clocks 16 to 31 at tt / ss_1v71_m40 / ff_1v89_125 (tau1 95 ns, tau2 14 ns,
  each corner's block numbers); it had assumed the release at a quarter cycle.
- Fix: a balance unit in pwmdac, one more cell's source and switch always into O2P, so that the
  steered current nets to zero at duty 0.4, the duty at which cco1 starts (the range of the
  steered current becomes -0.8 to +1.2 I_pwm). Loop model with the lag: start-up 0.00 / 0.20 /
  0.00% FS, step 1.54 / 2.72 / 1.93% FS (1.34 / 2.72 / 0.16 without the unit). Transistors (zero_in deck at tt, with the sampling clock's rework too, 2235 s): the
  code averages 63.16 at clocks 8 to 26 (61.9 before) and the demodulated VX 2.2 mV (8.4 before);
  O1P - O1N now changes sign from period to period.

## Both edges of every stage fought at the hot fast corner (cco2, schematic, ff_1v89_125; DR-26)
- Seen: on its own 10 uA ring A ran at 5.50 MHz at ff_1v89_125 against 8.26 MHz at tt (cco bench),
  so the loop could not slew there and the detector slipped (epd bench, 9 slips at ff).
- Cause, from a short deck with stage 5's nodes saved (stage node, its pc and nc nodes, the
  restorer's output; build/ringwork, diag decks): each stage's inverter pfet and nfet both carry
  their starved I/4 over an input range of about 0.6 V at ff_1v89_125 (about 0.05 V at tt), so
  on both edges the turning-on side fights the holding side while the slow input crosses that
  range, and the output waits: the stage node sat near 0 V for about 4 ns while its input fell
  from 1.0 to 0.5 V with the nfet's nc node lifted to 0.06 V. The supply charge per ring cycle
  was 2.65 pC at ff_1v89_125 against 1.16 pC at tt. The starving devices stay saturated at the
  edge (pc down to 1.24 V, nc up to 0.06 V with I/4 flowing), leakage is far below I/4, and VBP
  gives the same 10 uA (the bench's bias): the bias block is not the cause.
- Fix: a break-before-make pfet in each stage's pull-up (W=0.42 L=0.15), gated by tap k-3, which
  rises two stage delays before the stage's input: the falling edge no longer fights, the rising
  edge still waits for the nfet to let go, so both edges switch at the nfet's turn-on and the
  period stays about N C VDD / I_st. Stage 2's pull-up would be cut in reset (the parked ring
  has tap 14 high): a pfet on RSTB ties its pm node to VDD while reset is held. The restorer
  moved to a weak low-Vt pfet over an nfet, whose threshold follows the nfet turn-on so that
  the taps stay even at every corner. Schematic with the drawn wire (cco bench, `signoff sim
  signoff/thinring.toml cco`): f2 8.77 / 8.31 / 7.74 MHz, 1.08 / 0.89 / 1.06 MHz per uA, taps
  0.99 to 1.03 / 0.97 to 1.04 / 0.77 to 1.23 of T2/30 at tt / ss_1v71_m40 / ff_1v89_125 (was
  8.26 / 7.96 / 5.50 MHz); ring_mismatch 2.46% (30 samples, tt). Still open: the gain per uA at
  ss_1v71_m40 is 18% under tt's on the schematic and 23% extracted.

## The drawn pair redrawn compact: 6.5 fF a stage node, not 2 to 3 (cco2, extracted, tt)
- Seen: the first compact slices (devices stacked in one column, guard rings overlapping) failed
  Magic's DRC: a guard ring may not partially overlap another subcell's; with the rings 0.3 um
  apart the first extraction gave 7.3 fF of wire on each stage node, 1.5 fF of it to the
  restorer's output line beside it, and f2 5.86 MHz where the schematic with a 2.5 fF estimate
  gave 8.7 MHz (cco bench, `signoff sim signoff/cco2.toml cco`).
- Cause: the stage node runs the whole height of the ring pair and both restorer gates (about
  12 um, across the middle channel of links), beside the restorer's output line and the
  stage's own input line, and the restorer nfet (W=1.2 L=0.6) was a gate load as large as the
  ring pair's.
- Fix, in part: the stage node's line 0.15 um further from the restorer's output (coupling 1.5
  to 1.2 fF), the restorer nfet W=0.9 L=0.3 (a like strength at about a third of the gate), the
  ring pair at L=0.2, and the schematic carries the drawing's wire as Cw_S (4.5 fF to VSS) and
  Cw_R (1.2 fF to the restorer's output), which gives the extracted f2 at tt within 1%. Open: 2
  to 3 fF a node needs the restorer beside the ring pair rather than above and below it.
  Extracted (`signoff sim signoff/cco2.toml cco`): f2 8.73 / 8.12 / 7.78 MHz, 1.03 / 0.80 / 1.04
  MHz per uA, taps 0.86 to 1.21 / 0.90 to 1.17 / 0.79 to 1.21 at tt / ss_1v71_m40 / ff_1v89_125;
  DRC 0, LVS match, the layout fault caught. Open: ring_mismatch on the extracted pair is -3.36 /
  +3.07% (mean -/+ 3 sigma, sigma 1.07%, 30 samples, tt) against 2.46% on the schematic; the
  pfet starving path's two-unit mirrors (MF, MPD) are its largest term by estimate.

## Events cut short, by the window and by runt requests (detector, epd bench; DR-15)
- Seen: the narrowest event on the count's clock was 0.11 ns at tt and 0.29 ns at ss_1v71_m40
  (epd bench in the CI check): an event that began just before the window opened was cut when
  it opened. With a holding term (ev = req AND (outside the window OR ev)) the epd bench still
  gave 0.22 ns at tt and 0.23 ns at ss_1v71_m40 (hand runs of the epd bench, schematic, 0.2 ns step),
  each at a fold: both rings' tap 10 edges 0.01 to 0.04 ns apart, both write pulses high
  together, and a second event 2 to 3 ns after the runt.
- Cause: the window gated a level, so it could end an event it had not started; and at a fold
  a lead flop that took coincident edges may still be resolving when its write opens, so lead
  changes inside the write and the request it makes is itself a runt, which the holding term
  follows.
- Fix: the holding term (the window defers an event, never shortens one) and a minimum width:
  ev = hold OR (ev AND NOT evd), evd being ev through four clkdlybuf4s50_1, so a runt request
  gives a whole event and the next request undoes it if lead went back. The Icarus bench checks
  that an event ends only after its request has cleared and lasts its minimum hold (its monitor
  fails the earlier logic in 4 cases). Events of served requests: 1.56 ns and more at tt, 2.05 ns
  and more at ss_1v71_m40 on the epd bench before the minimum hold was added; with it, 2.25 /
  3.39 / 1.84 ns at tt / ss_1v71_m40 / ff_1v89_125 on short runs of the bench's first case
  (0 to 420, 420 and 960 ns; the tt runt at 302.9 ns and the ss one at 276.9 ns are gone). The
  whole epd bench has not been rerun with the minimum hold.

## Detector slips at ff_1v89_125, continuous full slew (epd bench; DR-19, DR-21)
- Seen: 9 slips at ff_1v89_125 (CI check): 8 in the continuous case, all from 833 ns on, where
  the count stayed one half-cycle high (code 28 for 2, then 14 to 19 for 0). A short deck of that
  case (0 to 960 ns, taps, lead flops, parities, chain ends, lead, req, ev, Gray bits saved;
  hand run) repeats it: at 793.76 ns the event rose but no Gray bit toggled, so the request
  stayed and ev stayed high for 38 ns. The count flop's D had been steady for 10 ns; in one
  accepted 0.2 ns time step the write pulse, lead, req, ev and the flop's clock all switched, its
  master node fell from 1.87 to -0.13 V and a node of its keeper reached -1.48 V. The same deck
  with `.option bypass=0` (all else equal) had no event without a count change.
- Cause: a simulation artefact of `.option bypass=1` on the epd bench, not the logic: the
  flop's master flipped with its data steady. Bypass is not "no tolerance change" here.
  The epd, step, ramp and overload benches now run with bypass=0; the block benches keep bypass=1,
  not yet compared (signoff/pending). With the new write path no event on
  the whole epd bench lasted over 3.4 ns at any corner, so none went without a count change.
- The one slip left (ff_1v89_125, continuous case, sample 7: code 100 against 88.7 by the post's
  phase, 91.7 by a count of all 30 taps' edges) is a late clock, not a lost fold: ring A had
  nearly stopped (half-periods 180 to 212 ns at 10 uA less 10.6 uA, f2 5.5 MHz at this corner),
  so only ring B's tap edges, 9.8 ns apart, update lead; the fold crossed at about 636 ns, ring
  B's next edge came at 643.4 ns and its write 3.4 ns later, just after the sampling edge, and a
  stale Q5 reads 1 + 2x the distance past the fold. The post's phase, interpolated between ring
  A's tap 0 edges 200 ns apart while A slows by 15% a half-cycle, adds about 3 codes. This is
  DR-21's rule at 1.25 x |df|max with ff's low f2 (the loop model tracks 13.0 MHz there); it
  needs f2 held over the corners (cco2) or lead from more taps, not a change in the write path.

## The sampling clock's low pulse under 1 ns at ss and ff (detector, DR-15)
- Seen: the 18 sampling flops' clock was low for 0.78 to 0.86 ns at ss_1v71_m40 and
  ff_1v89_125 (short runs of the epd bench's first case), under three times the flop's minimum
  low pulse at ss (0.37 ns in the kit's ss_n40C_1v76 Liberty, 0.54 ns at 1.60 V).
- Cause: the clock was OR(NOT CLK, clk3), low only from the rising CLK edge until clk3 rose,
  so its low pulse was clk3's delay less the OR gate's, which shrinks at both ends of the corners.
  The gating bought nothing: the masters follow the Φ lines at a few fJ a clock.
- Fix: the sampling clock is clk3 through a buf_4, low for the half period before its edge;
  the edge stays where it was. logic_gate bench (schematic, bypass=0): low 31.2 / 31.0 / 31.2 ns,
  high 31.4 / 31.5 / 31.3 ns, sampling 1.48 / 1.24 / 1.24 ns after CLK inside windows of 2.13 /
  1.60 / 1.73 ns at tt / ss_1v71_m40 / ff_1v89_125; Icarus bench 240 passed.

## The drawn pair's ring mismatch over the 3% row (cco2, extracted, tt)
- Seen: the compact drawing's ring_mismatch was -3.36 / +3.07% (mean -/+ 3 sigma, sigma 1.07%,
  30 samples, tt) extracted, against 2.46% on the schematic.
- Cause, from each device group's threshold shifted by 2 to 10 mV in one ring (a source in series
  with each gate; the cco bench's deck to 1.2 us, bypass=0) times the kit's mismatch coefficient
  for its size: the rings' frequency difference has sigma 0.91% on the schematic and 0.88%
  extracted (3 sigma 2.73 and 2.65%). The two figures are two 30-sample draws of one spread: a
  sigma from 30 samples is good to about 13%, and the draws follow the order of the devices in the
  netlist, which the extraction changes. The drawing adds no asymmetry: each stage, pc, pm, nc, rc
  and tap node of ring B carries ring A's extracted capacitance to within 0.001 fF, and without
  mismatch the rings differ by 0.008%. Shares of the variance (extracted): the O2x diode's 4 units
  49%, the source stacks 24%, the pfet path's 2-unit mirrors MF and MPD 13%, the starving nfets 8%,
  the restorer pfets 3%, the rest 3%. f follows the pfet path's current only at about a quarter of
  the nfet path's weight (the rising edge takes part of its charge from the pc and pm nodes), so
  MF and MPD were not the largest term.
- Also seen: with the cco bench's `.option bypass=1` the ring period wanders by +/-1% from cycle to
  cycle without mismatch (113.9 to 116.0 ns at tt; 115.28 +/- 0.02 ns with bypass=0), f2 reads about
  1% high and gain_mhz_ua up to 6% off (ss_1v71_m40, schematic: 0.893 / 0.862 / 0.797 MHz per uA for
  three netlists that all give 0.841 to 0.843 with bypass=0); a sample's mismatch moves by 0.01 to
  0.15% (6 seeds, schematic).
- Fix: each ring's source is 30 stacks of 3 units (90 units at the unit's overdrive, not 40) and the
  pfet path's feed and diode are 4 units each (the mirror branch carries I, 5 uA more a ring; vpc
  settles twice as fast). The diode stays at 4 units: at its overdrive more area raises O2P's C/gm
  (the O2 path's lag) as much as it cuts the variance, and the loop model's step error at tt grows
  from 0.35 to 2.99% FS for tau2 from 14 to 20 ns. Predicted sigma of the difference 0.79%
  extracted; 30 samples (the cco bench's deck and seeds on the extracted netlist, stopped at 1.2 us
  after its measures): -2.52 / +2.55% (sigma 0.845%). f2 1.7% lower (the stacks of three carry a
  little less than a third of a unit), MHz per uA unchanged (bypass=0).
- Open: the same 30 seeds on the schematic netlist (the bench's deck, stopped likewise; seeds 1 to 9
  equal signoff's own sample runs to every printed digit) read -3.13 / +3.60% (sigma 1.12%), over
  the row, where the sensitivities give about 0.8%. A 30-sample figure scatters by about 13% in
  sigma and the two netlists draw different values for each device, so either figure can land on
  either side of 3% while the O2x diode stays the largest term.

## The guard steered off the rings' input nodes: a rework studied on the schematic, adopted later (gm; DR-2, DR-26)
- (This first study was not adopted; the design built from it is in "The guard that keeps the
  rings' charge" below.)
- Aim: keep the guard's blanking (DR-2) without shorting O1P/O1N and O2P/O2N (guard-charge).
- Rework studied: the guard no longer touches the rings' nodes. The O2 pair's drains and sinks
  pass to the demodulator through a switch that opens in the guard, and another steers both into
  a dummy node, one unit of cco2's input diode at 3 uA (the O2 level); the O1 limiter's gates
  leave the preamp's outputs in the guard and sit on a preamp load unit at 1 uA, so the limiter
  splits its tail equally and cco1 keeps its DC current. Steering, dummy and limiter-gate switches
  low-Vt (nfet_01v8_lvt 2/0.15, pfet_01v8_lvt 4/0.35): standard-Vt ones at ss_1v71_m40 cut the O2
  bound to 8.5 uA, let the O2 drains drift 0.1 V apart in the guard (O2 path 0.27 of its static
  gain), and raised the noise row there from 19.5 to 23.4 uV as tens of kohm at the limiter's gates.
- Figures (schematic): guard_gain deck at tt, old against reworked guard: cco1 18.8 against 58.9
  kHz a code (0.195 and 0.61 of the static gain; the 0.61 is the limiter compressing a VX part
  that does not chop, about -12 mV at code 61, not lost charge), cco2 91.8 against 292 kHz a code
  (0.33 and 1.05); O1P - O1N over a period at code 61 rises 1.3 to 23.6 mV and is shorted to 1.3
  mV (old), rises 1.3 to 20.5 mV and relaxes to 11.2 mV (reworked). Node time constants with the
  guard shut: tau1 54 / 47 / 45 ns, tau2 28 / 24 / 33 ns at tt / ss_1v71_m40 / ff_1v89_125. gm
  bench: O2 102.5 / 110.1 / 89.1 uS bounded at 11.8 / 11.7 / 11.9 uA (101.7 / 103.2 / 88.8 uS and
  11.8 / 9.1 / 11.9 uA before); gm draws 66.8 against 62.9 uA at tt. noise bench 13.54 / 19.66 /
  24.88 uV. With pwmdac then acting in both halves of the period, the loop model overshot the step
  at 5 uA (clipped at 127 for 7 clocks at ss_1v71_m40); pwmdac at 3.1 uA gave, in the model with
  each corner's numbers, step 0.63 / 1.22 / 1.14% FS, start-up 0.39 / 0.20 / 0.00, ramp 1.35 /
  1.49 / 2.14% FS (the last over the row: cco1's phase grows slowly at ff_1v89_125, where gm's O1
  gain is 36 uA/V into 0.44 MHz/uA; in the model O1 gain x1.7 and O2 x1.3 there give 1.55 to 1.92).
- Not adopted, because: (1) with the nodes keeping their charge, the O1 path's own noise
  (limiter and sources, 0.69 / 0.64 / 0.77 pA/rtHz of difference current with GUARD high, a hand
  run of the noise deck) now reaches cco1 while the guard is shut, which the noise bench's post
  takes as silent: an estimate of about 17 / 21 / 33 uV against the 30 uV row at ff_1v89_125; the
  next step would steer the limiter's tail off the O1 nodes in the guard (estimate 28 uV there);
  (2) the model's ramp at ff_1v89_125 over its row; (3) no whole-circuit run of it yet.
- Found on the way: in the guard_gain deck cco2 runs at 4.1 to 4.9 MHz with either guard, against
  8.77 MHz on the cco bench at 10 uA a ring (cause not found), so its O2 shares (0.33 here, 0.70 as
  first recorded) rest on the cco bench's MHz per uA and may be off by that; at ss_1v71_m40 and
  ff_1v89_125 the deck's 20-cycle measurement of cco2 fails.

## The step at ss_1v71_m40 runs into the clamp and stays there (whole circuit, schematic) — open
- Seen (step bench, hand runs, 0.2 ns step, bypass=0, schematic cco2 before its source rework):
  after the step to +90% FS the code climbs 4 to 7 codes a clock (64, 68, 75, ... 110 by clock 10),
  jumps to 120 at clock 11, reaches 127 at clock 14 and stays at 127 through clock 25 (the target
  is 120.65): 10.0% FS at clock 24, with pwmdac's balance unit and without it (9.80% FS). At tt
  and ff_1v89_125 the same step settles by clock 14 and 19 (1.34% FS each).
- Not yet shown on a waveform: whether cco2's phase runs past the count's clamp (the loop model
  shows cco1 winding up past the clamp in overload, overload-runs), or the detector loses a fold
  at ss_1v71_m40's slow logic. Next: a short deck of clocks 8 to 20 after the step at ss_1v71_m40
  with the count, lead, both rings' taps 0 and O1P/O1N, O2P/O2N saved.

## The ramp lags in its first clocks (whole circuit, schematic, tt) — open
- Seen (ramp bench whole, hand run at tt, 10143 s, on the design before pwmdac's balance unit,
  the sampling clock's rework and cco2's source rework): 6.11% FS, power 0.457 mW. The 8-cycle
  averages run 2.2 to 3.8 codes under the ideal from the ramp's start (code 6) to clock 59, the
  worst at clock 43, then fall to under 1 code from clock 83 on; 1 spike, no cco1 slip.
- Cause, in part: a ramp needs a steady ring difference in cco2, which in steady state pwmdac
  gives from cco1's phase; cco1 gets there through its O1 path, which the guard's short cuts to a
  fifth (guard-charge), so meanwhile the O2 path carries the difference at an error of a few codes
  (the loop model shows the same in the ramp's first clocks at ff_1v89_125 with the guard
  rework). The zero-input offset then present (1.6 codes at tt, fixed since by the balance unit)
  adds to it. Not rerun after the fix.

## The summing nodes are still charging when a 2 us reset ends (bias, power-up, schematic; DR-29)
- Seen: a power-up deck of the analog blocks alone with reset held (bias, chop_in, cnet, dacdrv,
  gm, cco1, pwmdac, cco2; RST from a bench source; a deck of the failing moment, not committed as
  a bench) at tt: VBP reaches its level (0.566 V) at about 1.5 us, VBN at about 0.8 us, but VCMX
  and with it the summing nodes read 0.51 V at 2 us, 0.56 V at 3 us and settle at 0.579 V only
  after about 5 us; at ss_1v71_m40 VBP settles at about 1.0 us and VCMX at about 2 us.
- Cause (VY saved): VCMX is VY less MF's source-gate voltage, and charging the summing network
  (about 17 pF through the reset switches, plus VCMX's 1.9 pF) takes MF's current out of VY, which
  gets 12 uA, 6 of them for MN6: VY sags and the network charges at a few uA. VBP's 10 uA slews its
  10 pF of pfet gates in about 1 us. The step bench's 2 us of reset left the summing nodes about
  70 mV under VCMX's level at tt, and R_b (MOhms on 8 pF) brings them up only over tens of us.
- Fix: a start-up boost in the bias, on only while RST is high: a second source and diode for
  VBP (10 units each), VBN (4 each) and VY (12 each), of the same units and counts as the main ones,
  so that each node's level in reset is the one it keeps (5 to 6 mV off through the switches at
  tt, ss_1v71_m40 and ff_1v89_125). A first cut with single wide devices instead of units set VBP
  51 mV low in reset at ss_1v71_m40 (the narrow-width effect of the W=1 units) and needed 0.7 us
  to recover after release. With units: VBP within 5 mV of its level by 0.8 us at tt,
  ss_1v71_m40 and ff_1v89_125, and the summing nodes at 1.0 us where they were at 2 us without the
  boost at tt (0.50 against 0.51 V; VCMX's level 0.579 V; 0.35 V against 0.36 at ss_1v71_m40). The
  step bench now releases reset after 1 us (16 clocks fewer, about 18% of its length). The
  summing nodes' common mode still settles through R_b after release, as before.
- Cost: 58 more transistors (1.4% of the whole circuit), no current once reset is released.

## The loop runs at 7.5 Newton iterations a time point (whole circuit, tt; DR-29)
- Seen: the cost deck (benches/cost.sp, `make cost`: the ramp bench's start from the operating
  point, 16 clocks after reset at -90% FS, default tolerances, 0.2 ns maximum step, bypass=0) on
  the design of b6ed9ac: 4,086 MOSFETs (3,130 of them the logic's), 6.2 time points a ns of which
  8% rejected, 7.45 Newton iterations a point, 77% of the time in device evaluation, 13% in
  factoring; 1.66 s per simulated ns beside nine other ngspice runs on the 8 cores. The review's
  figures (4.4 iterations a point, 0.81 s a ns alone) were taken on the step deck's first 20
  clocks, most of them in reset with the rings stopped: a running loop costs about 1.7 times as
  many iterations a point.
- Cause: not found yet; the cost is count times iterations, and both are the design's (the count
  is cut in the logic; the iterations per point are not yet understood).

## The input chopper barely conducted at ss_1v71_m40 (chop_in, schematic; DR-31)
- Seen: avx bench (benches/avx.sp: chop_in, cnet, dacdrv and gm on transistors, CH and GUARD from
  the logic's own kit cells), standard-Vt chop_in: the VXP - VXN time constant after a chop edge
  10 to 44 ns at ss_1v71_m40 (at 0 FS two edges drift away from their level within 28 ns), a_vx
  0.2996 / 0.3058 / 0.4174 / 0.3499 V/FS at 0 / 0.1 / 0.5 / 0.9 FS (34% apart); 5.6 ns at 0 FS at
  tt; noise row 19.5 uV at ss_1v71_m40.
- Cause: nfet 6/0.15 and pfet 18/0.15 standard-Vt at the 0.9 V common mode: 23 kOhm at
  ss_1v71_m40, 1.0 kOhm at tt (1 mV across, operating point).
- Fix: low-Vt nfet 24/0.15 with pfet 72/0.35 (at most 115 / 246 / 91 Ohm from 0.42 to 1.38 V at
  tt / ss_1v71_m40 / ff_1v89_125), two local inverters for the gates (CH and CHB each drive one
  inverter; the four gates share one line pair, so AP and AN get the same injected charge), a
  low-Vt reset short. avx: tau 2.6 to 3.8 ns at 0.1 to 0.9 FS at every corner; noise
  13.3 / 9.3 / 24.8 uV (hand runs of the noise bench).
- Open: tau at 0 FS 3.66 / 4.71 / 4.71 ns at tt / ss_1v71_m40 / ff_1v89_125 and the a_vx spread
  0.23 / 0.32 / 0.21%, neither moved by switches 1.5 or 2 times as wide (hand runs at
  ss_1v71_m40): at ss the small-signal time constant of AP - AN is 3.8 to 4.2 ns (the 1 kOhm
  source and the summing node's capacitance); at ff a slow tail of about 0.1 mV on VX sets the fit
  while AP - AN settles with 1.8 ns. The spread is static (the same in the last CLK-high halves of
  each half period). A short deck at ss, 0.9 FS, with gm's internal nodes and the DAC lines saved:
  at each chop edge the DAC flips in 1 to 2 ns while the input follows with tau about 3.4 ns,
  VXP - VXN swings to +0.41 V for about 10 ns with VXN at -0.22 V, gm's DA and DB take about 60 ns
  to recover, and the DAC's pfet rise (source at VREF) kicks AP/AN's common mode by -0.35 V at ss;
  the static spread's cause is not shown yet (gm's input capacitance and dacdrv are the likely
  places, not chop_in).

## Taps 0, 5 and 10 loaded eight times as much as the others (cco2 with the logic's cells, extracted, tt; DR-35)
- Seen: the cco bench with each tap loaded by the mapped logic's own cells on it (tap_loads,
  written by make from the mapped logic: 45 cells, taps 0, 5 and 10 of each ring drive about eight
  inputs, the others one XOR input) and the top level's 5 fF tap wire, instead of 2 fF a tap:
  ring A's intervals over T2/30 are 0.86 to 1.23 at 10 uA and 0.83 to 1.27 at 12 uA (the circuit's
  ring current with pwmdac's share is about 13 uA), against the 0.75 to 1.25 rows (`signoff sim
  signoff/thinring.toml cco --corner tt --samples 0`, extracted pair). The longest interval ends at
  TA0's falling edge (3.98 ns against 3.14), the loaded tap's late edge; the rising intervals are
  also about 20% longer than the falling ones all round the ring at 12 uA. The freq bench with the
  same loads: f2 11.54 MHz, the nearest low-order ratio 3.84% away at tt (DR-4's 3%: met there).
- Cause: lead's flip-flops, muxes and parity gates hang on taps 0, 5 and 10 directly.
- Fix (not built yet): one buffer on each of taps 0, 5 and 10 for lead's sampling logic, so that each tap
  drives its phase XOR and one buffer; it must go through the epd bench at every corner.

## The guard that keeps the rings' charge (gm, schematic; DR-28, DR-31, DR-32)
- Built: while CLK is high Q2P/Q2N reach the demodulator through low-Vt transmission gates; in the
  guard they go to a dummy diode DM2 (two units of cco2's input diode, held at 2 uA). The O1
  limiter's drains go to a dummy DM1 in the guard, and two common-mode sources of half the
  limiter's tail take their place on Q1P/Q1N, so cco1's DC current stays (1.742 uA a ring open,
  1.769 shut, tt). The old shorting switches are gone; demodulator and steering switches are
  low-Vt. gm draws 69.0 uA at tt (62.9 before).
- guard_gain at every corner (`signoff sim benches/long.toml guard_gain --corner C`, its new post):
  O1 0.946 / 1.15 / 0.935 and O2 0.943 / 1.16 / 0.889 of the static gain at tt / ss_1v71_m40 /
  ff_1v89_125 (0.195 and 0.33 at tt before). With the guard held open (hand runs at tt and ff) the
  guard passes all of its half period (0.516 / 0.527 O1, 0.510 / 0.525 O2 of the open figure), so
  ff's O2 shortfall (0.889 against 0.9) is in the block numbers the static gain is built from
  (with no guard at all O2 reads 0.847 of static there), not the guard. The shares over 1 at ss
  come from the deck driving VX through the DAC while a_vx at ss came through the old chop_in.
- The guard-shut noise of cco1's DC sources (noise bench, ff_1v89_125): with the nodes no longer
  shorted, whatever drives cco1 in the guard reaches it with no signal beside it. With the old
  sources (five units of W=2 L=16 on VBP) the noise read 17.06 / 23.47 / 32.31 uV, 0.65 pA/rtHz of
  O1 current at 2 MHz while the guard is shut: VBP's units run at about 0.24 V overdrive. Fix:
  low-Vt W=0.42 L=12 sources from a local VBPL at about 0.65 V overdrive: 13.01 / 18.73 / 24.23 uV
  (the noise post now folds the guard-shut .noise with the guard's duty).
- Tried and reverted: the O2 pair with nf=2 (half the drain junction on Q2P/Q2N): the O2 drive at
  ff did not move (489.4 against 488.4 kHz at code 61).
- Consequence in the loop: pwmdac's current reaches cco2 in both halves now (the short had
  cancelled its difference while CLK was low), twice its earlier drive: the loop model with 5 uA
  gave the step 3.58% FS and 73.2 dB at ss_1v71_m40; pwmdac is now five cells of two stacked units
  (2.38 / 2.36 / 2.40 uA at tt / ss_1v71_m40 / ff_1v89_125, a DC deck of pwmdac alone).

## The guard_gain deck's cco2 ran at half speed (deck, tt)
- Seen: 4.1 to 4.9 MHz against 8.77 on the cco bench, and the 20-cycle measurement failed at ss
  and ff. Cause (a short deck with TA0, TB0, O2P, O2N and cco1's tap saved): each cco2 ring stood
  still about 600 ns once per cco1 cycle while cco1's tap was high: the deck's B-sources named
  cco1's taps ta1/tb1, which SPICE, ignoring case, joined to cco2's tap-1 nets TA1/TB1. Fix: nets
  c1ta/c1tb; f2 reads 8.39 MHz at tt. The earlier O2 shares (0.70, 0.33) rest on the stalled rings.

## The guard_gain deck parked VX at the held code (deck, tt)
- Seen: with the new guard, O1 read 0.63 of static and O2 0.94; VX was +0.4 mV at CH=0 and
  -24.4 mV at CH=1 (code 61), gm's O1 current 0.02 uA in one phase and 0.94 in the other.
- Cause: reset stored the code-61 charge of one CH phase, which R_b·C_tot (about 23 us) keeps;
  half the chopped swing stays as a part that does not chop and drives the limiter into its bound.
- Fix: the deck holds the logic's reset code 64 until release; O1 then reads 0.946.

## The step settles above its target; the start-up sinks at ff_1v89_125 (whole circuit; DR-37)
- Seen, in runs of the whole circuit of this design made outside the project's benches on the
  step bench's conditions (1 kOhm sources, 1 us reset, default tolerances, 0.2 or 0.25 ns step):
  the step to +90% FS misses its row at tt, ss_1v71_m40 and ff_1v89_125, the code settling above
  its target and staying there; at ff_1v89_125 the code sinks after release and the start-up row
  fails too. Words only: no figure of the project's own exists, since CI stops the step bench.
- What is known of the cause: the detector followed the rings' own phase throughout, so the error
  is not the count; +90% FS held from release at tt settles at the same code, which points at the
  loop's static transfer at +90% FS rather than its settling. Not shown on a waveform yet.
- Fix: none built. Both rows stay in signoff/pending.
