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
numbers: docs/design.md.

## Results

Each figure names its source (schematic: the leaf cells' schematics on transistors; model: the
Python model) and the run that made it. Rows not met yet are listed in signoff/pending.

| Row | Limit | Figure | Source and run |
|---|---|---|---|
| Ramp error, typical (ramp_typ) | ≤ 2% FS | not yet run | |

## Set-up and use

On a fresh machine with the EDA tools and the sky130A kit of this project's machine image:

    make typ        # the main job: builds the netlists and the logic, runs the whole modulator
                    # on transistors at typical, prints the averaged code along the ramp
    make test       # the tests (pytest over tests/, including the logic's Icarus benches)

Other targets: `make corner C=ss_1v71_m40` (ramp and step at one locked corner), `make mc`
(fixed-seed mismatch of the blocks), `make ramp-100ohm` (the ramp with 100 Ω input sources).

## Sign-off

The project needs the `signoff` tool (installed on the machine image; `signoff help`).
`.ci/run` builds everything from source, runs the tests and `signoff run` on each configuration
in signoff/. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every item
that failed stands in signoff/pending, which CI prints.
