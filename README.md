# thinring_dsm

thinring_dsm is a second-order, asynchronous, time-domain delta-sigma modulator on SKY130 for an
automotive current- and vibration-sensing chip: 70 dB SNDR over a 125 kHz band from a 16 MHz
clock, 1.71 to 1.89 V, -40 to 125 C, under 0.6 mW. Two ring-oscillator integrators carry the
loop filter in phase: a 5-stage current-starved ring pair (the first integrator), whose XOR taps
steer a PWM current into a pair of matched 15-stage rings (the second integrator and the
quantiser core). The phase difference of the 15-stage pair is read as a 7-bit code by its XOR
taps and an extended-phase detector that counts the rings' half-cycle folds asynchronously, so
the code does not wrap; the code, sampled in a 2 ns blanking window at each rising clock edge,
drives a chopped capacitor DAC that closes the loop (after "A 3rd Order Time Domain Delta Sigma
Modulator with Extended-Phase Detection", Leene and Constandinou, ISCAS 2018, Sections II and III).

## Block diagram

```
        CH (falling CLK edges, f_CLK/8)          GUARD: CLK low, every period
 INP ─┬─[chop_in]─ C_in ─┐                        │
 INN ─┘                  ├─ VXP/VXN ──[ gm ]──┬── O1 ──[ cco1 ]── 5 XOR taps ──[ pwmdac ]──┐
  VREF─[dacdrv]─ C_dac ──┘  R_b to VCMX       │   5-stage pair      (5 cells of I_pwm/5)    │
          ▲ 18 lines × 2 sides               └── O2 (feed-forward) ─────────────────────────┴─► [ cco2 ]
          │  registered code XOR CH                               two matched 15-stage rings
          │                                                       TA[14:0], TB[14:0]
          └──────────── [ dsm_logic ] ◄─────────────────────────────────┘
   XOR taps, lead flip-flops on taps 0, 5, 10 of both rings (written a fixed 4 ns later),
   direction latch, Gray up/down count of folds, 2 ns window, 18 sampling flops, DAC lines,
   DOUT[6:0] on the next edge, chop divider, guard, reset.
   [ bias ]: IBIAS 5 uA → VBN, VBP, VCMX
```

Leaf cells are xschem schematics (xschem/), the level above is hand-written SPICE
(spice/thinring_dsm.spice), the logic is SystemVerilog (rtl/) mapped by Yosys onto
sky130_fd_sc_hd and simulated as the kit's cell transistors. Block contracts, signs and loop
numbers: doc/design.md; the review's findings and their tests: doc/review.md; design failures
met on the way: doc/failures.md. The .sch files were first written as text, with short
authoring scripts that placed labels on the kit symbols' pin coordinates; the .sch files are the
sources from then on (the scripts are not part of the project).

## Results

Each figure names its source (schematic: the leaf cells' schematics on transistors, with junction
areas and estimated wire loads; extracted: the drawn cco2; model: the Python loop model) and the
run that made it. Rows not met yet stand in signoff/pending with their reasons.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| Ramp error, typical and every corner (ramp_typ, ramp) | ≤ 2% FS | no whole-circuit figure of this design; the loop model of it: 1.72 / 1.89 / 2.96% FS at tt / ss_1v71_m40 / ff_1v89_125; last transistor figure 6.11% FS at tt on the design before the guard that keeps the rings' charge | model: `python3 model/thinring_model.py --corner C --lead ab0_5_10`; transistors: hand run of `signoff sim benches/long.toml ramp_long --corner tt` on that earlier design (10143 s); CI stops the ramp after 2 minutes (about three hours a corner) |
| Step to +90% FS at clock 24 (step) | ≤ 2% FS | fails on transistors at tt, ss_1v71_m40 and ff_1v89_125: the code settles above its target; the loop model of this design: 0.04 / 0.63 / 1.93% FS; last transistor figures 1.34 / 10.0 / 1.34% FS on the design before the guard that keeps the charge (at ss the phase ran past the top fold into the clamp, DR-30) | fails: whole-circuit runs of this design outside the project's benches, on the step bench's conditions (1 kOhm sources, 1 µs reset, 0.2 or 0.25 ns step), no figure of the project's own; model as above; transistors: hand runs of `signoff sim benches/long.toml step_long` on the earlier design (3958 / 4168 / 3798 s); CI stops the step after 30 minutes (about 1.5 hours a corner) |
| Start-up at zero input, clock 24 (startup) | ≤ 2% FS | fails on transistors at ff_1v89_125 with a 1 µs reset; the loop model of this design: 0.20 / 0.00 / 0.00% FS; transistors 0.20 / 0.39 / 0.20% FS on the earlier design | as above |
| Detector on transistors: samples more than 8 codes from the rings' phase (epd_slips, a project row) | 0 | 220-cell logic: 1 at tt (continuous case at full slew, worst 10 codes, 7 late clocks), 0 at ff_1v89_125 (8 late clocks); ss_1v71_m40 in the CI record below | extracted cco2, hand runs of signoff's epd deck on a loaded machine (6667 / 6579 s), 0.2 ns step, bypass=0 |
| Tap intervals over T2/30 (tap_spacing_min, tap_spacing_max, project rows) | 0.75 to 1.25 | each tap loaded by the logic's own cells on it (DR-35): 0.84 to 1.26 at tt (the worse of 10 and 12 uA a ring; 1.23 at 10 uA), 0.89 to 1.20 at ss_1v71_m40, 0.77 to 1.25 (1.2456) at ff_1v89_125 | extracted, cco bench (`signoff sim signoff/thinring.toml cco --corner C --samples 0`) |
| Front end settling and gain (chop_settling, avx_flatness, project rows) | ≤ 3.9 ns; within 0.2% | tau 3.57 / 4.63 / 4.77 ns at tt / ss_1v71_m40 / ff_1v89_125 (the worst of 0, 0.1, 0.5, 0.9 FS: the 0 FS point; 2.7 to 3.8 ns over 0.1 to 0.9 FS in hand runs); a_vx within 0.19 / 0.31 / 0.17% (34% at ss with the standard-Vt chopper): met at tt, unmet at ss_1v71_m40 (both rows) and ff_1v89_125 (settling) | schematic, avx bench in the clean-clone CI check (below) |
| Input-referred noise, 1 to 125 kHz (noise) | ≤ 30 µV | 12.8 / 8.8 / 24.4 µV at tt / ss_1v71_m40 / ff_1v89_125, an estimate from .noise with the guard-shut phase folded in | schematic, noise bench in the clean-clone CI check (below) |
| Ring-to-ring mismatch, mean ± 3σ (ring_mismatch) | ≤ 3% | -2.52 / +2.59% (σ 0.85%, 30 samples, tt, taps loaded by the logic's cells) | extracted, cco bench in the clean-clone CI check (below) |
| Power at 1.8 V, 27 C (power) | ≤ 0.6 mW | no figure of this design; 0.457 mW on the ramp's hand run of the earlier design (gm now draws about 6 µA more, the bias's boost nothing once reset ends) | that ramp run |
| Model SNDR (sndr) | ≥ 70 dB | 83.3 / 81.0 / 79.7 dB at tt / ss_1v71_m40 / ff_1v89_125 on a -3 dBFS 20 kHz sine, 16,384 clocks, no noise and no mismatch (73.8 / 74.2 / 69.2 dB with the earlier guard's short); not yet a bench with block fits in CI | model: `python3 model/thinring_model.py --corner C --lead ab0_5_10 --sndr` |
| Model agreement, logic benches, flow | | not built yet | signoff/pending |

Block figures (schematic, `signoff sim signoff/thinring.toml BENCH --corner C`): gm's O2 path
102.5 / 110.1 / 89.1 µS bounded at ±11.8 / 11.7 / 11.9 µA, O1 path 62.3 / 80.8 / 36.2 µA/V bounded
at ±1.13 / 1.11 / 1.15 µA at tt / ss_1v71_m40 / ff_1v89_125, gm drawing 69.0 µA at tt; the guard
passes 0.946 / 1.15 / 0.935 of the O1 path's static gain and 0.943 / 1.16 / 0.889 of the O2
path's (guard_gain, `signoff sim benches/long.toml guard_gain --corner C`; 0.195 and 0.33 at tt
with the earlier short); pwmdac five cells of two stacked units and a balance unit alike, 2.38 /
2.36 / 2.40 µA (a DC deck of pwmdac alone); f1 1.07 / 1.43 / 0.76 MHz, f2 10.02 / 9.07 / 9.14 MHz
(freq bench, loaded taps); blanking window 2.12 / 1.62 / 1.63 ns and sampling 1.50 / 1.26 / 1.19
ns after CLK, the sampling clock low for 31.1 / 31.0 / 31.1 ns (logic_gate, bypass=0).
make mc at tt (30 samples, seeds 1 to 30, the earlier gm): cco1's offset 0.256% FS referred to
the input through the O1 path's static gain, about 0.54% FS through the loop's measured 91 kHz a
code (review limit 0.25% FS, DR-32), gm's chopped residual 1.64% FS, DAC INL 0.017 and DNL 0.021
code. The detector logic's Icarus bench: 240 passed, 0 failed (`make test-logic`); the mapped
logic is 220 kit cells, 2,666 transistors (230 and 3,130 before).

## What a simulated nanosecond costs

Simulation cost is a design budget (the architecture's "Simulation"; DR-29): the whole circuit at
most 0.40 s of one ngspice thread per simulated ns at tt alone. `make cost` runs the cost deck
(benches/cost.sp): the ramp bench's start from the operating point with reset held, then 16 clocks
of the running loop at -90% FS, at the validated settings (default tolerances, 0.2 ns maximum
step, bypass=0), and prints seconds per simulated µs, time points a ns, Newton iterations a point
and the MOSFET count.

| Design | MOSFETs | s per simulated µs | time points a ns | iterations a point |
|---|---|---|---|---|
| b6ed9ac (before this cut) | 4,086 (logic 3,130) | 1,918 | 6.21 | 7.45 |
| this design | 3,720 (logic 2,666) | 1,703 | 6.06 | 7.01 |

Both runs at once, beside the nine runs of a clean-clone `.ci/run` on the 8 cores (`signoff sim
benches/long.toml cost --corner tt`, the deck of this design copied into a work tree of b6ed9ac
for the first row): 11% less a µs, against the budget's 400 s a µs at tt alone. An earlier run of
b6ed9ac's row beside nine other runs read 1,656 s a µs with the same counts of points and
iterations (the counts repeat to the digit; the seconds follow the machine's load). No run alone
was made: the machine was never idle long enough.

What was cut in the design: the logic from 3,130 to 2,666 transistors (lead from four flops clocked
by each ring's tap parity instead of twelve with their muxes, DN lines by inverters, DOUT latched
while the sampling clock is low); the step bench's reset from 2 µs to 1 µs (the bias's start-up
boost, on only while RST is high: doc/failures.md); the ramp from the operating point with reset
held (168 clocks instead of 198). What was added: 58 transistors of the boost, 30 of gm's new
guard, 6 of pwmdac's stacks. The loop runs at about 7.5 Newton iterations a time point, against
4.4 on the reset-heavy deck the review measured: the iterations, not only the count, are the
design's cost, and their cause is not found yet. The budgets stand unmet in signoff/pending
(cost-budget, ramp-budget, step-budget, epd-budget, ci-budget).

## The drawn CCO pair

![cco2 layout](doc/cco2_layout.png)

layout/cco2.tcl draws cco2 with Magic's sky130 device generators: each ring a row of compact
slices 4.2 µm apart, interleaved in the order 0 14 1 13 ... 7 so that every stage drives a stage
at most two slices away, each slice a column of small devices joined by local interconnect, the
starving devices in two rows above and two below with the mirrors placed symmetrically at both
ends, ring B a copy of ring A in the same orientation, taps leaving on metal2 lines of one length,
and the 180 unit current sources (30 stacks of three a ring) in common-centroid row pairs with
dummy columns (28,748 µm²). `make core` draws it, runs Magic's DRC (0 errors), netgen LVS against
the xschem netlist (circuits match uniquely), extracts it with capacitance only and reruns the cco
bench; `signoff run signoff/cco2.toml` does the same as the sign-off of kind analog, with the
layout fault `cco2_source_via` (a missing via on the sources' output drains, which LVS catches).

Figures of the drawn pair (cco bench at 10 µA a ring; extracted: `signoff sim signoff/cco2.toml
cco`, schematic with the drawing's stage-node wire: `signoff sim signoff/thinring.toml cco`, both
as the bench is, with `.option bypass=1`):

| | tt | ss_1v71_m40 | ff_1v89_125 |
|---|---|---|---|
| f2, extracted / schematic (MHz) | 8.59 / 8.54 | 8.02 / 8.18 | 7.65 / 7.60 |
| MHz per µA, extracted / schematic | 1.05 / 1.05 | 0.83 / 0.80 | 0.97 / 1.07 |
| tap intervals over T2/30, extracted | 0.86 to 1.21 | 0.90 to 1.17 | 0.77 to 1.22 |
| tap intervals over T2/30, schematic | 0.99 to 1.03 | 0.97 to 1.04 | 0.76 to 1.24 |

Those figures were taken with 2 fF on each tap. The cco bench now loads each tap with the mapped
logic's own cells on it and the top level's 5 fF of tap wire (DR-35), and takes the tap
intervals at 10 µA and at 12 µA a ring (about the circuit's current with pwmdac's share); its deck
is 2.6 µs long (4 µs before). With the 220-cell logic, extracted pair, `signoff sim
signoff/thinring.toml cco --corner C --samples 0`: f2 8.56 / 7.99 / 7.62 MHz, 1.04 / 0.81 / 1.04
MHz per µA, tap intervals 0.84 to 1.26 / 0.89 to 1.20 / 0.77 to 1.25 of T2/30 at tt / ss_1v71_m40 /
ff_1v89_125 (at tt the interval that ends at tap 0's falling edge is 1.26 at 12 µA, over the row).

The same deck with bypass=0 gives the schematic 8.52 / 8.10 / 7.53 MHz and 1.053 / 0.843 / 1.040
MHz per µA: bypass=1 reads f2 about 1% high and the gain per µA up to 6% off (doc/failures.md).
The schematic carries the drawing's stage-node wire as Cw_S (4.5 fF to VSS) and Cw_R (1.2 fF to
the restorer's output); the extracted node has 6.5 fF (1.2 to its restorer's output, 2.1 to the
supplies, 1.9 to neighbouring stage nodes, 1.0 to its own pm and nc nodes, 0.3 to taps), whose
coupled part acts as less than its value, so that 4.5 fF, not 5.3, gives the extracted f2.
Ring mismatch (mean ± 3σ, 30 fixed-seed samples, tt): -2.52 / +2.55% extracted (σ 0.845%; the
bench's deck and seeds on the extracted netlist, stopped at 1.2 µs after its measures) and
-3.13 / +3.60% on the schematic (σ 1.12%; the same deck and seeds, stopped likewise, which give
each device another draw), against the 3% row. From each device group's sensitivity and the kit's
mismatch coefficients the difference's σ is about 0.8% on both (3σ about 2.4%); a σ from 30
samples is good to about 13%, so the two figures scatter about it. The largest term left is the
O2x diode (half of the variance), held at 4 units for the O2 input node's time constant. The
models configuration (signoff/thinring.toml) simulates the extracted pair through cco2's layout
key, in the ring_mismatch row and in every whole-circuit bench.

## State of the design

The fifth whole-circuit cut. What changed from the fourth (doc/failures.md has each cause):

- The guard keeps the rings' charge (DR-28): while CLK is low gm's O2 currents go to a dummy diode
  and the O1 limiter's to another, with two common-mode sources in its place, so the rings' input
  nodes are never shorted; each path passes 0.89 to 1.16 of its static gain at the three corners
  (0.195 and 0.33 before at tt). cco1's DC sources moved to low-Vt units at a large overdrive, so
  that their noise, which now reaches cco1 in the guard, keeps the noise row. The loop model's
  SNDR rose from 73.8 / 74.2 / 69.2 to 83.3 / 81.0 / 79.7 dB. pwmdac, whose current now drives
  cco2 in both halves of the period, is five cells of two stacked units (2.4 µA against 5).
- The input chopper conducts at every corner (DR-31): low-Vt switches, local gate inverters; the
  front end settles with 2.7 to 3.8 ns over 0.1 to 0.9 FS (44 ns at ss_1v71_m40 before), but not
  yet at 0 FS, and its gain is flat within 0.21 to 0.32%, over the 0.2% asked (avx bench).
- Cost (DR-29): the cost deck; the logic 15% smaller; the step bench's reset 1 µs with the bias's
  start-up boost; the ramp from the operating point.
- cco1's slips are counted as turns from its rings' tap-0 edges (DR-33); the cco and freq benches
  load each tap with the logic's own cells on it (DR-35), which shows tap 0's late edge at 12 µA
  (1.26 against the 1.25 row at tt).

What is still wrong: the step fails on transistors at every corner, and the start-up at
ff_1v89_125; the whole circuit costs about 1.6 s of ngspice a simulated ns beside other runs (cost
deck), so the ramp needs about three hours a corner and the step about 1.5 hours, CI stops both,
and the loop rows (ramp_typ, ramp, step, startup, power) have no CI figure; the model's ramp at
ff_1v89_125 is over its row (2.96% FS); the detector slips once at tt at full slew and its event
goes low for 0.5 ns (DR-15, DR-34); the model as a CI bench, the logic's cocotb bench and flow,
and the datasheet are not built (signoff/pending).

Use: hold RST_N low for at least 1 µs after the supply is up (with 1 µs the start-up row fails at
ff_1v89_125). The bias's start-up boost brings VBP and VBN to their levels within 0.8 µs at every
corner; the summing nodes' common mode then settles through R_b. Drive INP and INN through at most
1 kOhm each. DOUT changes 1.3 to 1.6 ns after each falling CLK edge and is steady through the CLK
high that follows: read it on the rising CLK edge. DOUT read at rising edge n + 1 carries the code
sampled about 1.5 ns after edge n, which stands for the input averaged over the half period (CLK
high) that follows edge n.

## Set-up and use

On a fresh machine with the EDA tools and the sky130A kit of this project's machine image:

    make typ        # the main job: builds the netlists, the logic and the drawn core, runs the
                    # whole modulator on transistors at typical, prints the averaged code along the ramp
    make test       # the tests (pytest over tests/, including the logic's Icarus bench)

Other targets: `make corner C=ss_1v71_m40` (ramp and step at one locked corner), `make epd C=...`
(the detector on transistors), `make epd-settings` (the simulator-settings comparison of DR-22, about
two hours), `make core` (draw cco2, DRC, LVS, extraction, the cco bench on the extracted pair), `make
mc` (30 fixed-seed samples each of cco2's pair, cco1's pair as an input-referred offset, gm as a
chopped residual and the capacitor DAC's weights), `make overload C=...` (+150% FS for 64 clocks,
then +50% FS, DR-9; about an hour), `make ramp-100ohm` (DR-2), `make startup` (DR-7 start-up
cases), `make test-logic` (the detector logic's Icarus bench), `make cost` (the cost deck at tt),
`make guard-gain C=...` (the guard's shares of the static gains), `make epd-rearm C=...` (DR-34's deck). `python3 model/thinring_model.py
--corner C [--epd] [--design] [--sndr]` runs the loop model with a corner's measured block numbers. The
long targets use benches/long.toml, which CI does not run.

## Sign-off

The project needs the `signoff` tool (installed on the machine image; `signoff help`).
`.ci/run` builds everything from source, runs the tests and `signoff run` on each configuration
in signoff/ (signoff/thinring.toml, kind models, for the whole circuit; signoff/cco2.toml, kind
analog, for the drawn pair). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every item that failed stands in signoff/pending, which CI prints.

The clean-clone `.ci/run` of this design (401c876, empty HOME, 8 cores, started 02:08 UTC, with
the two cost-deck runs and two epd_rearm runs beside it for part of the time): install, build, 179
tests passed; signoff/cco2.toml SIGNOFF PASS; in signoff/thinring.toml the noise row met (12.8 /
8.8 / 24.4 µV), ring_mismatch met (-2.52 / +2.59%, 30 samples), the tap rows met at ss_1v71_m40 and
ff_1v89_125 and tap_spacing_max missed at tt (1.26), the avx rows as in the table, the ramp and the
step stopped at their limits (2 and 30 minutes). The detector bench started 36 minutes into
signoff's run, behind the cco bench's 30 samples, and was still running at 100 minutes of CI:
its figures and signoff/thinring.toml's verdict were not in when this record was written (the
official CI's record has them). On the previous logic the detector bench took 63 to 74 minutes a
corner in CI; here it had run 67 minutes of one core each when the record was closed.
`make typ` runs the ramp at tt without a limit (about three hours).
