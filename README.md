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
| Ramp error, typical and every corner (ramp_typ, ramp) | ≤ 2% FS | not measured: at the validated setting (0.2 ns step, bypass=0) the whole-circuit ramp needs about 2.7 hours a corner, more than CI allows; loop model 1.52 / 1.49 / 4.08% FS at tt / ss_1v71_m40 / ff_1v89_125 before the rings' input-node lag was known | model (`python3 model/thinring_model.py`, gm's O2 bound 12 µA, pwmdac 5 µA); `make corner` runs the ramp whole |
| Step to +90% FS at clock 24 (step) | ≤ 2% FS | no figure on this design (the step bench did not end within 90 minutes at the validated setting in the CI check); previous design at tt: 1.14% FS, settled at clock 16 | previous design: schematic, step deck at tt, 0.2 ns step, hand run (build/zi/step02); loop model with the input-node lag 1.54 / 2.72 / 1.54% FS |
| Start-up at zero input, clock 24 (startup) | ≤ 2% FS | no figure on this design (as step); previous design at tt: 2.17% FS (the code sits 1.5 codes below mid-scale) | same hand run |
| Detector on transistors: samples more than 8 codes from the rings' phase (epd_slips, a project row) | 0 | 1 at ff_1v89_125 (continuous case at 21.2 MHz applied; 0 in the gated, reversal, dither and sweep cases); tt and ss_1v71_m40 did not end within 100 minutes; previous logic 0 / 0 / 9 | schematic, epd bench in the clean-clone CI check (0.2 ns step, bypass=0) |
| Tap intervals over T2/30 (tap_spacing_min, tap_spacing_max, project rows) | 0.75 to 1.25 | 0.989 to 1.032 (tt), 0.969 to 1.045 (ss_1v71_m40), 0.773 to 1.234 (ff_1v89_125: rising and falling intervals alternate 3.3 and 5.2 ns) | schematic with the drawing's wire, cco bench in the clean-clone CI check |
| Input-referred noise, 1 to 125 kHz (noise) | ≤ 30 µV | 13.5 (tt), 19.5 (ss_1v71_m40), 24.9 (ff_1v89_125) µV, an estimate from .noise | schematic, noise bench in `signoff run` (CI record below) |
| Ring-to-ring mismatch, mean ± 3σ (ring_mismatch) | ≤ 3% | 2.46% (30 samples) on the schematic with the drawing's wire; 3.36% on the extracted pair (pending) | schematic: `signoff sim ... cco --corner tt --samples 30`; extracted: the same with cco2's layout key |
| Power at 1.8 V, 27 C (power) | ≤ 0.6 mW | not measured: the ramp bench that measures it does not finish in CI (above); 0.359 mW on the first cut | first cut, ramp bench |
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

The third whole-circuit cut. What changed from the second (doc/failures.md has each cause):

- Simulator settings: every bench that holds the detector runs at default tolerances with a
  0.2 ns step and no device bypass (bypass=0). The 1 ns step had invented the whole-circuit
  step's fold error at tt (14.6% FS against 1.14% FS at 0.2 ns on the previous design), and
  bypass=1 let a count flop ignore its clock at ff_1v89_125.
- The guard's short of the rings' input nodes was found to throw away their charge every period:
  the O1 path passes about a fifth of its drive to cco1, the O2 path about 0.7 of its drive to
  cco2 (guard_gain deck, `make guard-gain`); the loop model carries the lag. Not yet fixed.
- cco2: a break-before-make pull-up holds f2 at ff_1v89_125 (7.74 MHz against 5.50), and the pair
  is redrawn compact (extracted f2 within 0.5% of the schematic at tt; its extracted mismatch,
  3.36%, is still over the 3% row).
- The detector's count event is never cut by the window and lasts at least about 1.8 ns; lead's
  retiming is 3.2 ns or more at every corner.

What is still wrong: at the validated setting the whole-circuit step and ramp take longer than
CI allows, so their rows have no figure on this design; the guard's charge loss; the zero-input
offset of about 1.5 codes at tt; cco2's extracted mismatch; the model, the logic's cocotb bench
and flow, and the datasheet are not built (signoff/pending).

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

The clean-clone `.ci/run` of the committed design with an empty HOME (8 cores), started at
08:42 UTC: 124 tests passed; signoff/cco2.toml SIGNOFF PASS (DRC, LVS, extraction, the f2 row on
the extracted pair, lock, the layout fault); signoff/thinring.toml: the step and ramp benches and the detector bench at tt and ss_1v71_m40 stopped at their limits, the detector bench at ff_1v89_125 read 1 slip (see the table), the other rows as in the table; SIGNOFF OPEN (every failing item on signoff/pending); the whole run took 7086 s. In that run the step
bench did not end within 90 minutes at any corner and the detector bench took 93 minutes at ff_1v89_125 and more than 100 at tt and ss_1v71_m40; since then
the ramp is stopped after 2 minutes, the step after 45 and the detector bench after 90, so that CI
ends within its two hours (not rerun after this change).
`make typ` runs the ramp at tt without a limit (about 2.7 hours).
