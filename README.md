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

RESULTS_TABLE

## The drawn CCO pair

![cco2 layout](doc/cco2_layout.png)

layout/cco2.tcl draws cco2 with Magic's sky130 device generators: each ring a row of 21 slices
with its stages interleaved (every stage drives a stage two slices away), ring B a copy of ring A
beside it in the same orientation, every tap leaving on a metal3 wire of the same length, and the
80 unit current sources in two common-centroid row pairs with a dummy column at each end
(26,116 µm²). `make core` draws it, runs Magic's DRC (0 errors), netgen LVS against the xschem
netlist (circuits match uniquely), extracts it with capacitance only and reruns the cco bench;
`signoff run signoff/cco2.toml` does the same as the sign-off of kind analog, with the layout fault
`cco2_source_via` (a missing via on the sources' drains, which LVS catches). Extracted, the pair
runs at 4.77 MHz at tt where the schematic runs at 8.25 MHz: the drawing puts about 8 fF of wire on
every stage node, where a stage switches about 10 fF (doc/failures.md). Until it is compacted the
models configuration simulates cco2's schematic (signoff/pending).

## State of the design

STATE_TEXT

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

CI_TEXT
