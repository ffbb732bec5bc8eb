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
| Ramp error, typical and every corner (ramp_typ, ramp) | ≤ 2% FS | not measured: on this design the whole-circuit ramp needs about 2.5 hours a corner at default tolerances, more than CI allows, and is stopped at 60 minutes; loop model 1.52 / 1.49 / 4.08% FS at tt / ss_1v71_m40 / ff_1v89_125 | model (`python3 model/thinring_model.py`, with gm's O2 bound 12 µA and pwmdac 5 µA); CI record below |
| Step to +90% FS at clock 24 (step) | ≤ 2% FS | 14.6 (tt), 9.6 (ss_1v71_m40), 3.78 (ff_1v89_125) % FS: unmet at every corner; at tt a fold error right after the step, at ss an overshoot to full scale, at ff a slew of 4 to 5 codes a clock (loop model 0.16 / 0.24 / 3.70% FS) | schematic, step bench in `signoff run` (CI record below); default tolerances with a 1 ns step, not validated (DR-22) |
| Start-up at zero input, clock 24 (startup) | ≤ 2% FS | 11.2 (tt), 0.20 (ss_1v71_m40), 3.15 (ff_1v89_125) % FS: met at ss only; single-sample spikes at tt, an offset of about 2 codes at ff | schematic, same runs |
| Detector on transistors: samples more than 8 codes from the rings' phase (epd_slips, a project row) | 0 | 0 (tt, 17.45 MHz of ring difference applied), 0 (ss_1v71_m40, 14.6 MHz), 9 (ff_1v89_125, 15.8 MHz: 8 in the continuous full-slew case): unmet at ff; 13 / 10 / 15 late clocks (2 to 8 codes off) | schematic, epd bench in `signoff run` (default tolerances, 0.2 ns step) |
| Tap intervals over T2/30 (tap_spacing_min, tap_spacing_max, project rows) | 0.75 to 1.25 | 0.943 to 1.064 (tt), 0.983 to 1.049 (ss_1v71_m40), 0.957 to 1.051 (ff_1v89_125); 0.877 to 1.127 over 30 mismatch samples at tt | schematic, cco bench (`signoff sim ... cco --corner C`) |
| Input-referred noise, 1 to 125 kHz (noise) | ≤ 30 µV | 13.5 (tt), 19.5 (ss_1v71_m40), 24.9 (ff_1v89_125) µV, an estimate from .noise | schematic, noise bench in `signoff run` (CI record below) |
| Ring-to-ring mismatch, mean ± 3σ (ring_mismatch) | ≤ 3% | 2.63% (σ 0.876%, 30 samples) on the schematic; 3.02% on the extracted pair (pending: the drawn pair is too slow) | schematic and extracted, `signoff sim ... cco --corner tt --samples 30` |
| Power at 1.8 V, 27 C (power) | ≤ 0.6 mW | not measured: the ramp bench that measures it does not finish in CI (above); 0.359 mW on the first cut | CI record below |
| Model SNDR, model agreement, logic benches, flow | | not built yet | signoff/pending |

Block figures (schematic, `signoff sim signoff/thinring.toml BENCH --corner C`): gm's O2 path
102 µS bounded at ±11.8 µA, O1 path 62 µA/V bounded at ±1.13 µA (gm, tt); cco2 f2 8.77 / 8.31 /
7.74 MHz at 10 µA a ring, 1.085 / 0.893 / 1.064 MHz per µA at tt / ss_1v71_m40 / ff_1v89_125 (cco,
with the drawing's stage-node wire in the schematic);
blanking window 2.12 ns and sampling 1.49 ns after CLK at tt, 1.59 and 1.24 ns at ss_1v71_m40
(logic_gate). make mc at tt (30 samples, seeds 1 to 30): cco1's offset 0.256% FS referred to the
input (review limit 0.25% FS), gm's chopped residual 1.64% FS, DAC INL 0.017 and DNL 0.021 code.
The detector logic's Icarus bench: 240 passed, 0 failed (`make test-logic`); the mapped logic is
230 kit cells, 3,132 transistors.

## The drawn CCO pair

![cco2 layout](doc/cco2_layout.png)

layout/cco2.tcl draws cco2 with Magic's sky130 device generators: each ring a row of compact
slices 4.2 µm apart, interleaved in the order 0 14 1 13 ... 7 so that every stage drives a stage
at most two slices away, each slice a column of small devices joined by local interconnect, the
starving devices in two rows above and two below, ring B a copy of ring A in the same
orientation, taps leaving on metal2 lines of one length, and the 80 unit current sources in
common-centroid row pairs with dummy columns (23,921 µm²). `make core` draws it, runs Magic's
DRC (0 errors), netgen LVS against the xschem netlist (circuits match uniquely), extracts it with
capacitance only and reruns the cco bench; `signoff run signoff/cco2.toml` does the same as the
sign-off of kind analog, with the layout fault `cco2_source_via` (a missing via on the sources'
drains, which LVS catches). Extracted, the pair runs at 8.73 / 8.12 / 7.78 MHz at tt /
ss_1v71_m40 / ff_1v89_125 (1.03 / 0.80 / 1.04 MHz per µA, taps 0.86 to 1.21 of T2/30), against
8.77 / 8.31 / 7.74 MHz on the schematic, which carries 5.7 fF of estimated wire on each stage
node (the drawing has about 6.5 fF); but its ring mismatch over 30 samples is 3.36% (3.07 / -3.36% about the mean) against the
3% row (2.46% on the schematic), so the models configuration still simulates cco2's schematic
(signoff/pending, doc/failures.md).

## State of the design

The second whole-circuit cut. What changed from the first (doc/failures.md has each cause):

- The extended-phase detector's lead is taken at the edges of taps 0, 5 and 10 of both rings and
  written into a latch a fixed eleven delay cells (about 4.3 ns at tt) after each edge, the same
  for both rings, so that the newest sample wins; the count's event lasts about 2 ns unless the window's opening cuts it; the
  sampling edge moved to about 1.5 ns (1.24 ns at ss_1v71_m40, DR-10). The loop model with the
  detector's timing tracks 18.75 / 17.75 / 13.0 MHz of ring difference at tt / ss_1v71_m40 /
  ff_1v89_125 with this lead, against 5.5 / 5.25 / 3.75 MHz for the first cut's.
- cco2's stage: the taps are evenly spaced (every interval within 0.94 to 1.06 of T2/30).
- gm's feed-forward path has a 12 µA tail and pwmdac 5 µA, chosen with the loop model and each
  corner's measured block numbers for the step's slew (DR-26).
- cco2 is drawn (DRC-clean, LVS-matched) but, extracted, runs at about half the schematic's
  frequency; the models configuration still simulates its schematic.

What is still wrong: at ff_1v89_125 the loop is too slow with any feed-forward bound (f2 falls to
about 6.5 MHz and the first integrator's gain to 40% of tt's; model and transistors agree on a
step error near 3.8% FS there); the whole-circuit step at tt, with a 1 ns step that the settings
comparison rejects, shows single-sample spikes and a fold error; the ramp is too costly to run in
CI; the model, the logic's cocotb bench and flow, and the datasheet are not built
(signoff/pending).

Use: hold RST_N low for at least 2 µs after the supply is up (the bias and the parked summing
nodes settle in about 1.5 µs). DOUT after rising CLK edge n + 1 carries the code sampled about
1.5 ns after edge n, which stands for the input averaged over the half period (CLK high) that
follows edge n.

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
cases), `make test-logic` (the detector logic's Icarus bench). `python3 model/thinring_model.py
--corner C [--epd] [--design]` runs the loop model with a corner's measured block numbers. The
long targets use benches/long.toml, which CI does not run.

## Sign-off

The project needs the `signoff` tool (installed on the machine image; `signoff help`).
`.ci/run` builds everything from source, runs the tests and `signoff run` on each configuration
in signoff/ (signoff/thinring.toml, kind models, for the whole circuit; signoff/cco2.toml, kind
analog, for the drawn pair). Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means
that every item that failed stands in signoff/pending, which CI prints.

The clean-clone `.ci/run` of this state with an empty HOME (8 cores) took 6040 s: 123 tests
passed; signoff/cco2.toml ended SIGNOFF OPEN (DRC, LVS, extraction, lock and the layout fault
pass; the extracted f2 row is pending); signoff/thinring.toml ended SIGNOFF FAIL only because the
ramp bench, stopped after 100 minutes at each corner, left the power row without a value. Since
then the ramp is stopped at 60 minutes in CI and power stands in signoff/pending with the ramp's
rows, signoff runs one job more than the cores so that the detector bench starts beside the
whole-circuit benches (CI then about 95 minutes by the same runs' times), and the step bench
may take 90 minutes; the run was not repeated after these changes. Bench times in that run
(ngspice, single-threaded): epd 3769 / 3931 / about 3500 s, step 3393 / 3830 / 2747 s at tt /
ss_1v71_m40 / ff_1v89_125. `make typ` runs the ramp at tt without a limit (about 2.5 hours).
