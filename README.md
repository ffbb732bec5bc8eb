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
| Ramp error, typical and every corner (ramp_typ, ramp) | ≤ 2% FS | 6.11% FS at tt (the code up to 3.8 codes low in the ramp's first 30 clocks, under 1 code from clock 83: the guard's charge loss slows cco1's O1 path, and the zero-input offset then present); ss_1v71_m40 and ff_1v89_125 not run; no CI figure: the ramp takes about 2.7 hours a corner and CI stops it after 2 minutes | schematic, the design before pwmdac's balance unit, the sampling clock's rework and cco2's source rework; hand run of `signoff sim benches/long.toml ramp_long --corner tt` (10143 s) |
| Step to +90% FS at clock 24 (step) | ≤ 2% FS | 1.34 / 10.0 / 1.34% FS at tt / ss_1v71_m40 / ff_1v89_125, settled at clock 14 / 58 / 19 (before pwmdac's balance unit: 1.54 / 9.80 / 1.61); no CI figure: the bench takes 63 to 80 minutes a corner alone and CI stops it after 45 | schematic, cco2 before its source rework; hand runs of `signoff sim benches/long.toml step_long` (0.2 ns step, bypass=0; 3958 / 4168 / 3798 s); loop model 1.54 / 2.72 / 1.93% FS |
| Start-up at zero input, clock 24 (startup) | ≤ 2% FS | 0.20 / 0.39 / 0.20% FS (before pwmdac's balance unit: 2.36 / 0.20 / 3.54, the code 1.6 below mid-scale at tt) | the same hand runs |
| Detector on transistors: samples more than 8 codes from the rings' phase (epd_slips, a project row) | 0 | 1 / 1 / 0 at tt / ss_1v71_m40 / ff_1v89_125, each in the continuous case at full slew (late clocks 8 / 14 / 10; 0 in the gated, reversal, dither and sweep cases) | extracted cco2, clean-clone CI check of this design (epd bench, 0.2 ns step, bypass=0; 3987 / 4422 / 3780 s) |
| Tap intervals over T2/30 (tap_spacing_min, tap_spacing_max, project rows) | 0.75 to 1.25 | 0.86 to 1.21 (tt), 0.90 to 1.17 (ss_1v71_m40), 0.77 to 1.22 (ff_1v89_125: rising and falling intervals alternate) | extracted, cco bench (`signoff sim signoff/cco2.toml cco`); the models configuration now simulates the extracted pair |
| Input-referred noise, 1 to 125 kHz (noise) | ≤ 30 µV | 13.5 (tt), 19.5 (ss_1v71_m40), 24.9 (ff_1v89_125) µV, an estimate from .noise | schematic, noise bench in `signoff run` (CI record below) |
| Ring-to-ring mismatch, mean ± 3σ (ring_mismatch) | ≤ 3% | -2.52 / +2.55% extracted (30 samples, tt); -3.13 / +3.60% on the schematic (the same seeds, the bench's deck stopped at 1.2 µs after its measures) | extracted: `signoff sim signoff/thinring.toml cco --corner tt` with cco2's layout key |
| Power at 1.8 V, 27 C (power) | ≤ 0.6 mW | 0.457 mW | the same ramp run |
| Model SNDR, model agreement, logic benches, flow | | not built yet | signoff/pending |

Block figures (schematic, `signoff sim signoff/thinring.toml BENCH --corner C`): gm's O2 path
102 µS bounded at ±11.8 µA, O1 path 62 µA/V bounded at ±1.13 µA (gm, tt); cco2's figures in the
section on the drawn pair; pwmdac five 1 µA cells and a balance unit of the same size;
blanking window 2.13 / 1.60 / 1.73 ns and sampling 1.48 / 1.24 / 1.24 ns after CLK at tt /
ss_1v71_m40 / ff_1v89_125, the sampling clock low for 31.2 / 31.0 / 31.2 ns before its edge
(logic_gate, bypass=0, with the sampling clock from clk3 through a buffer).
make mc at tt (30 samples, seeds 1 to 30): cco1's offset 0.256% FS referred to the
input (review limit 0.25% FS), gm's chopped residual 1.64% FS, DAC INL 0.017 and DNL 0.021 code.
The detector logic's Icarus bench: 240 passed, 0 failed (`make test-logic`); the mapped logic is
230 kit cells, 3,130 transistors.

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

The third whole-circuit cut. What changed from the second (doc/failures.md has each cause):

- Simulator settings: every bench that holds the detector runs at default tolerances with a
  0.2 ns step and no device bypass (bypass=0). The 1 ns step had invented the whole-circuit
  step's fold error at tt (14.6% FS against 1.14% FS at 0.2 ns on the previous design), and
  bypass=1 let a count flop ignore its clock at ff_1v89_125.
- The guard's short of the rings' input nodes was found to throw away their charge every period:
  the O1 path passes about a fifth of its drive to cco1, the O2 path about a third of its drive
  to cco2 (guard_gain deck, `make guard-gain`); the loop model carries the lag. Not yet fixed.
- cco2: a break-before-make pull-up holds f2 at ff_1v89_125 (7.74 MHz against 5.50), and the pair
  is redrawn compact (extracted f2 within 0.5% of the schematic at tt; its extracted mismatch,
  3.36%, is still over the 3% row).
- The detector's count event is never cut by the window and lasts at least about 1.8 ns; lead's
  retiming is 3.2 ns or more at every corner.

This cut (the fourth):

- Zero input: the code sat 1.6 codes low because reset releases cco1's rings 0.2 cycle apart
  (XOR duty 0.4) while pwmdac balanced at duty 0.5, and cco1 then had to integrate 0.05 cycle
  through its weak O1 path (zero_in deck, `make zero-in`). pwmdac has a balance unit, so its
  steered current nets to zero at duty 0.4: the idle code averages 63.16 against 61.9 (zero_in
  deck at tt).
- The sampling clock is low for the half period (0.78 to 0.86 ns at ss and ff before, DR-15).
- cco2's sources are 30 stacks of three units a ring and its pfet mirrors four units: the drawn
  pair's ring mismatch is under the row, and the whole circuit simulates the extracted pair.
- The loop model holds each corner's present block numbers, cco1's release at 0.2 cycle and the
  balance unit.
- A rework of the guard that steers gm's currents off the rings' nodes was studied and not
  adopted (noise at ff_1v89_125 by estimate, model ramp at ff_1v89_125; doc/failures.md).

What is still wrong: at the validated setting the whole-circuit step (about 75 minutes a
corner alone) and ramp (about 2.7 hours) take longer than CI allows, so CI stops them and their
rows stand on hand runs; the step at ss_1v71_m40 is 10.0% FS (over its row); the
guard's charge loss; the model's SNDR, the logic's cocotb bench and flow, and the datasheet are
not built (signoff/pending).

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

The clean-clone `.ci/run` of this design (4371f46, empty HOME, 8 cores) took 5378 s: 125 tests
passed; signoff/cco2.toml SIGNOFF PASS; signoff/thinring.toml SIGNOFF OPEN (noise, ring_mismatch
and the tap rows met; the step and ramp benches stopped at their limits; the detector bench's
figures in the table). CI stops the ramp after 2 minutes, the step after 45 and the detector
bench after 90, so the loop rows' figures come from hand runs of the long benches (the table
above, each with its run).
`make typ` runs the ramp at tt without a limit (about 2.7 hours).
