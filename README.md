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
   XOR taps, lead flip-flops, direction latch, Gray up/down count of folds, 2 ns window,
   18 sampling flops, DAC lines, DOUT[6:0] on the next edge, chop divider, guard, reset.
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
areas and estimated wire loads; model: the Python loop model) and the run that made it. Rows not
met yet stand in signoff/pending with their reasons.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| Ramp error, typical (ramp_typ) | ≤ 2% FS | 137.8% FS: unmet, the count slips (see "State of the design") | schematic, `signoff run` in a clean clone (CI check of this state) |
| Ramp error, every corner (ramp) | ≤ 2% FS | 137.8% FS (tt), 163.8% FS (ff_1v89_125): unmet | schematic, `signoff run` in a clean clone |
| Step to +90% FS at clock 24 (step) | ≤ 2% FS | 0.43% FS at tt (within 2% from clock 23), 2.72% FS at ff_1v89_125: unmet at ff; ss not measured | schematic, `signoff sim signoff/thinring.toml step --corner C` |
| Start-up at zero input, clock 24 (startup) | ≤ 2% FS | 2.76% FS (tt), 4.92% FS (ff_1v89_125): unmet; the DR-7 cases after 1 and 5 µs resets: 58.8 and 71.4 code against 63.5 | schematic, same runs; `make startup` |
| Input-referred noise, 1 to 125 kHz (noise) | ≤ 30 µV | 13.6 (tt), 19.6 (ss_1v71_m40), 25.0 (ff_1v89_125) µV, an estimate from .noise | schematic, `signoff sim signoff/thinring.toml noise --corner C` |
| Ring-to-ring mismatch, mean ± 3σ (ring_mismatch) | ≤ 3% | 2.74% (mean 0.09%, σ 0.88%, 30 samples) on the schematic; the extracted core is not drawn yet | schematic, `signoff sim ... cco --corner tt` (30 samples) |
| Power at 1.8 V, 27 C (power) | ≤ 0.6 mW | 0.359 mW (stretch 0.35 mW: missed by 0.009) | schematic, ramp bench in `signoff run` in a clean clone |
| Model SNDR, model agreement, logic benches, flow | | not built yet | |

Block figures at tt (schematic, `signoff sim signoff/thinring.toml BENCH --corner tt`):
gm2 56 µS bounded at ±5.9 µA, gm1 62 µA/V bounded at ±1.13 µA (gm); f1 1.07 MHz, f2 9.04 MHz,
nearest low-order ratio 5.9% away (freq); code ripple 0.90 code p-p (ripple); blanking window
2.06 ns, sampling 1.10 ns after CLK (logic_gate; at ss_1v71_m40 1.61 and 0.99 ns). The detector
logic's Icarus bench: 226 passed, 0 failed (`make test-logic`).

## State of the design

This is the first whole-circuit cut. Every block is on transistors and the loop closes in
ngspice, but the large-signal start of the ramp and the step is not yet right: the extended-phase
detector's lead flip-flops follow ring A's tap 0 only, so they lag the phase by up to half a ring
period, and a phase that moves faster than half a cycle in that time is counted the wrong way
(doc/failures.md). The transconductor's feed-forward path is now bounded to keep the phase within
that rate; a lead that follows more tap pairs is the planned fix. The model, the logic's cocotb
bench and flow, the drawn core and the datasheet are not built yet (signoff/pending).

Use: hold RST_N low for at least 2 µs after the supply is up (the bias and the parked summing
nodes settle in about 1.5 µs). DOUT after rising CLK edge n + 1 carries the code sampled about
1.1 ns after edge n, which stands for the input averaged over the half period (CLK high) that
follows edge n.

Simulation cost (DR-13): the step bench took 1155 s of ngspice at tt and at ff_1v89_125 (plan: 15
minutes); the whole-circuit ramp took 3043 s of ngspice at tt and 2903 s at
ff_1v89_125 (single-threaded, with up to four other simulations on the 8 cores; the ramp bench's wall_s),
over the plan's 30 minutes; the logic's 2,300 transistors are most of the 3,000.

## Set-up and use

On a fresh machine with the EDA tools and the sky130A kit of this project's machine image:

    make typ        # the main job: builds the netlists and the logic, runs the whole modulator
                    # on transistors at typical, prints the averaged code along the ramp
    make test       # the tests (pytest over tests/, including the logic's Icarus benches)

Other targets: `make corner C=ss_1v71_m40` (ramp and step at one locked corner), `make mc`
(fixed-seed mismatch of the blocks), `make ramp-100ohm` (the ramp with 100 Ω input sources, DR-2),
`make startup` (start-up after 1 µs and 5 µs resets with .ic kicks, DR-7), `make test-logic` (the
detector logic's Icarus bench).

## Sign-off

The project needs the `signoff` tool (installed on the machine image; `signoff help`).
`.ci/run` builds everything from source, runs the tests and `signoff run` on each configuration
in signoff/. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item
that failed stands in signoff/pending, which CI prints.

The one full `.ci/run` of this state in a clean clone with an empty HOME took 3474 s on 8 cores
and ended SIGNOFF FAIL, for two causes mended after it: the step bench did not run under
`signoff run` (the logic cell had no schematic key) and the planted fault no longer reached the
noise limit after the transconductor's rework (it was replaced). Those mends were checked piece
by piece (the step deck starting under `signoff run`; the new fault's noise at tt and ss), not by
a second full run. With the step bench running beside the ramp, CI should take about an hour.
