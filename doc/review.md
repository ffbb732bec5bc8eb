# Design review findings: fixes and tests

The first review of the plan found DR-1 to DR-13 (the plan's design review); the review of the first
whole-circuit cut found DR-14 to DR-20, the review of the plan for the detector, corners and core
DR-21 to DR-25, the rerun at default tolerances DR-26 and DR-27, and the review of the detector,
the drawn pair and the loop at the corners DR-28 to DR-36. For each: what it found, the fix as built, the test or run that covers it, and its latest result with the run that
made it. "Not yet run" and "not built yet" are said plainly. The second review's cases are in
doc/design_review.rst.

| Finding | What it found | Fix in the design | Test or run | Latest result |
|---|---|---|---|---|
| DR-1 | DOUT as a point sample of an unshaped asynchronous code: 56 to 59 dB | DAC from the registered 18-line sample taken in the window (NRZ) | model SNDR ≥ 85 dB with ideal analog; sweep over f2 | not built yet (model SNDR) |
| DR-2 | chop-edge settling: gain error of several % | guard while CLK is low in every period (31 ns ≥ 8·τ_in), R_on ≤ 500 Ω, one retimed CH | ramp with 1 kΩ and with 100 Ω sources (`make ramp-100ohm`) | not yet run: the 1 kΩ ramp does not meet its row yet, so the comparison waits for it |
| DR-3 | one XOR ripples the code by 13 to 24 codes | cco1 a 5-stage pair, 5 XOR taps each steering I_pwm/5 | ripple bench: code ripple p-p | 0.90 code p-p with cco1 held off its middle, 0.15 at the middle (schematic, `signoff sim ... ripple --corner tt`); corners not run |
| DR-4 | frequency plan on low-order ratios | f1 ≈ 1.1 MHz, f2 ≈ 9 MHz, N = 5 | freq bench: f1, f2, ratios' clearance | nearest low-order ratio 2.18% away at tt (f2/f_CLK, f2 9.39 MHz), 1.72% at ss_1v71_m40 (PWM against f_CH, f2 8.91 MHz), 1.19% at ff_1v89_125 (f2/f_CLK, f2 6.48 MHz), against 3%: unmet (schematic, `signoff sim ... freq --corner C`, before the O2 and pwmdac change) |
| DR-5 | step row against slew and type-2 overshoot | feed-forward slew, loop numbers of the block contracts | step bench: settle clock; loop model | loop model with the built numbers: within 2% FS from clock 23 (`python3 model/thinring_model.py --G2 58e6 --F2 6.15e6 --G1 41e6 --F1 0.75e6 --FP 2.6e6`); step bench on transistors: within 2% FS from clock 23 at tt (0.43% FS at clock 24), never within 2% FS at ff_1v89_125 (2.72% at clock 24) (schematic, `signoff sim ... step`); ss not measured |
| DR-6 | cco1 winds past its detector's range | O1 drive bounded in gm | ramp and step benches: cco1 excursion and slips | ramp: cco1 0.24 cycle from its middle, 0 slips, at tt and ff_1v89_125 (schematic, `signoff run`): inside the range but at its edge, while the count itself slipped |
| DR-7 | reset leaves the loop's state to chance | RST stops all four rings, releases them on the first CLK, parks VX and the demodulator; pwmdac balanced at cco1's release duty (a balance unit) | start-up with 1 µs and 5 µs resets and .ic kicks on ring B of each pair (`make startup`, 8 cases) | cco1's ring B parks at stage 3, 0.2 cycle from ring A (XOR duty 0.4; a quarter cycle is not on offer in a 5-stage ring): pwmdac's balance unit nets its current to zero there, so the loop starts at its balance (zero_in deck at tt: idle code 63.16 against 61.9 without the unit; step bench's start-up 0.20 / 0.39 / 0.20% FS at tt / ss_1v71_m40 / ff_1v89_125, hand runs, schematic cco2 before its source rework); `make startup`'s 8 cases not rerun since (pending dr7-startup-cases); earlier record: 1 µs resets, all four kick cases 58.8, 5.1, 58.5 and 58.6 code at clock 24 |
| DR-8 | Q5 as a stored bit drifts from the rings | level requests, direction latch, Q5 == lead invariant, retimed lead, Gray count | Icarus test of the RTL (`make test-logic`): release at 16 phases, 184 fold crossings across the window, double AND pulses, a Gray-count event | 226 passed, 0 failed (RTL with the kit's functional cell models; also 226 passed on the mapped netlist, by hand) |
| DR-9 | saturation folds the code back | clamp at 0 and 7, full scale held | Icarus test: 3 half-cycles past each end and back; overload bench | Icarus: passed (in the 226); overload bench not built yet |
| DR-10 | DOUT captures an asynchronous code | window at the edge, sampling at a mid-window tap, DOUT encoded on the next edge | logic_gate bench (window, sampling tap); spike count on the ramp | window 2.13 / 1.60 / 1.73 ns, sampling 1.48 / 1.24 / 1.24 ns after CLK at tt / ss_1v71_m40 / ff_1v89_125 (schematic, `signoff sim ... logic_gate`, bypass=0, with the sampling clock from clk3 through a buffer); before: 2.12 and 1.49 ns at tt, 1.59 and 1.24 ns at ss_1v71_m40; step bench spikes: 14 at tt, 0 at ss_1v71_m40 and ff_1v89_125 (CI check, 1 ns step) |
| DR-11 | unchopped currents into cco1 | cco1's rings fed only through the demodulator | noise bench includes the loads and the O1 path; `make mc` offset | noise at O1 13.7 µV (tt), 23.0 µV (ss), 19.1 µV (ff) (schematic, `signoff sim ... noise`); the mismatch offset run is not built yet |
| DR-12 | chopped-noise estimate counts each sideband twice | 4/(π²k²) per sideband, with the guard's duty | noise post's unit tests (tests/test_noise_post.py) | a white density returns within 1% (w = 1) and √2 higher with the 50% guard; a tone at f_CH ± f folds by 4/π² (pytest, in `make test`) |
| DR-13 | simulation and CI time | little logic at ring rate, saved nodes only, physics-set time step | wall times printed by the whole-circuit benches | ramp 3043 s at tt and 2903 s at ff_1v89_125 (schematic, `signoff run` in a clean clone, other simulations beside it): over the 30-minute budget |
| DR-14 | the benches' relaxed tolerances hid the detector's pulses | default tolerances, no device bypass (bypass=0) and a 0.2 ns maximum step in every whole-circuit bench and the epd bench | epd bench at tt under three settings: default tolerances with a 0.2 ns step (reference), with a 1 ns step, and the first cut's relaxed ones | epd bench at tt (make epd-settings, schematic): on the first three-tap detector a 1 ns step gave 27 slips and 14 late clocks against 0 and 3 at 0.2 ns, the relaxed settings 37 and 19; on the reworked detector (events of a minimum width) a 1 ns step still gave 4 slips and 22 late clocks against 0 and 10 (3774 s against 3930 s): rejected. Whole circuit at tt (previous design): the step read 14.6% FS at 1 ns and 1.14% FS at 0.2 ns (3393 s against 3691 s); `.option bypass=1` let a count flop ignore its clock at ff_1v89_125 (short epd deck), bypass=0 costs 1.18 times (zero-input deck, 1700 s against 1435 s); so 0.2 ns and bypass=0 everywhere the detector runs |
| DR-15 | the detector's pulses under 1 ns | lead written by a pulse of four clkdlybuf4s50 cells eleven dlygate4sd3 cells after its edge (3.2 ns or more at every corner); an event holds until its request clears (the window defers it, never shortens it) and lasts at least four clkdlybuf4s50 cells; Q5 reaches the request through four clkdlybuf4s50 cells | epd bench: narrowest pulse on each clock net, every corner | on transistors (short runs of the epd bench's first case, schematic, 0.2 ns step): events at least 2.25 / 3.00 / 1.80 ns, lead's write pulse at least 1.24 / 1.64 / 1.07 ns, retiming 4.51 to 5.31 / 3.32 to 5.08 / 3.21 to 4.33 ns at tt / ss_1v71_m40 / ff_1v89_125; the sampling clock's low pulse, 0.78 to 0.86 ns at ss and ff when it was gated from the rising CLK edge, is now the half period: 31.2 / 31.0 / 31.2 ns, high 31.4 / 31.5 / 31.3 ns (logic_gate bench, bypass=0, tt / ss_1v71_m40 / ff_1v89_125); lead's write pulse sets a NOR latch, not a flop (1.07 ns at ff_1v89_125, 1.64 ns at ss_1v71_m40); the epd bench's narrowest-pulse figures with this sampling clock not yet run at every corner (pending dr15-pulses) |
| DR-16 | taps bunched in pairs (intervals 1 and 6 ns for 3.5) | restorer threshold following the nfet's turn-on (low-Vt pfet over an nfet), stage 0's reset switch under its starving device, and a break-before-make pfet in each pull-up (gated by tap k-3) so both edges switch at the nfet's turn-on at every corner | cco bench: 30 intervals a cycle over T2/30 (rows tap_spacing_min, tap_spacing_max) | 0.989 to 1.032 at tt, 0.969 to 1.045 at ss_1v71_m40, 0.773 to 1.234 at ff_1v89_125 (schematic with the drawing's wire, cco bench in the clean-clone CI check): met; at ff_1v89_125 the rising and falling intervals alternate 3.3 and 5.2 ns, within the rows but a coarser quantiser there; extracted 0.86 to 1.21 / 0.90 to 1.17 / 0.79 to 1.21 |
| DR-17 | idle code off mid-scale, slips at zero input | the stale-Q5 cause of DR-21 removed (lead from both rings' taps 0, 5, 10, written in sample order); pwmdac's balance unit at cco1's release duty | epd bench's dither case about 63|64 with the guard; step bench's start-up row; `make startup` | cause of the offset: cco1 released at XOR duty 0.4 against pwmdac's balance at 0.5, held off by the O2 path (demodulated VX +8.4 mV at code 61.9; zero_in deck, tt, `make zero-in`); with the balance unit 63.16 and 2.2 mV; start-up 0.20 / 0.39 / 0.20% FS (step bench, hand runs, 0.2 ns, bypass=0; before the unit 2.36 / 0.20 / 3.54); dither about 63|64 on the epd bench at tt: 0 slips, 2.03 code p-p (hand run) |
| DR-18 | the loop model's detector was ideal | model/thinring_model.py carries lead's taps and rings, its retiming, the window, the Gray count and clamp, the guard and the tap spacing | the model's epd cases and ramp and step beside the transistor figures | model: detector as built tracks 18.75 / 17.75 / 13.0 MHz at tt / ss_1v71_m40 / ff_1v89_125 (`python3 model/thinring_model.py --epd --corner C`); model agreement on the ramp not built yet (pending) |
| DR-19 | a functional logic bench cannot see races | the detector is accepted on transistors | epd bench at every corner in CI, row epd_slips = 0 | 1 / 1 / 0 slips at tt / ss_1v71_m40 / ff_1v89_125, each in the continuous case at full slew (extracted cco2, epd bench in the clean-clone CI check of 4371f46, 0.2 ns step, bypass=0); before cco2's source rework and the sampling clock's: 0 at tt (hand run), 1 at ff_1v89_125 (earlier CI check) |
| DR-20 | simulation cost against fidelity | the whole-circuit benches at 0.2 ns (1.1 to 1.3 times the 1 ns cost, not 2.3 as first thought); only DOUT, CLK, supplies saved; the ramp stopped after 2 minutes in CI, whole in `make corner` | wall times printed by each whole-circuit bench | clean-clone CI check: the step bench did not end within 90 minutes at any corner at the validated setting, the epd bench took 93 minutes at ff_1v89_125 and more than 100 at tt and ss_1v71_m40 (bypass=0 costs 1.18 times, the 0.2 ns step 1.1 to 1.3 times); the ramp needs about 2.7 hours a corner; CI took 7086 s of its 7200; it now stops the ramp after 2 minutes, the step after 45 and the detector bench after 90 |
| DR-21 | lead updated too rarely for the loop's slew | lead from taps 0, 5 and 10 of both rings, each sample written a fixed 4.3 ns later; at tt the fast ring's six edges a cycle bound the update at T_fast/6 | loop model's lead rule and epd cases; epd bench at 1.25 x (gm's O2 bound + pwmdac) in both signs, continuous and gated | model: 18.75 / 17.75 / 13.0 MHz tracked at tt / ss_1v71_m40 / ff_1v89_125 (`python3 model/thinring_model.py --corner C --epd`), so ff's 15.8 MHz was expected to slip; transistors: 0 / 0 / 9 slips (epd bench, CI check) |
| DR-22 | "same codes" cannot be the settings test | comparison by tolerance: every sample within 1 code, same slips and late clocks, 8-cycle averages within 0.1 code (scripts/compare_runs.py, with tests) | that comparison on the epd bench at tt | epd bench at tt: a 1 ns step rejected on the first three-tap detector (27 slips, 14 late clocks against 0 and 3) and on the reworked one (4 slips, 22 late clocks against 0 and 10; worst sample 31 codes, worst 8-cycle average 12.5 codes apart); relaxed settings rejected (37, 19); so every bench with the detector runs at the reference setting itself (0.2 ns, default tolerances, bypass=0), which needs no comparison; the 16-clock comparisons on the whole circuit were not run (schematic) |
| DR-23 | the corners closed without the model | the loop model with each corner's measured block numbers (gm, cco2, pwmdac, cco1, summing node) chose gm's O2 bound and pwmdac's current | model step and ramp per corner beside the transistor figures | model (12 uA, 5 uA): ramp 1.52 / 1.49 / 4.08% FS, step 0.16 / 0.24 / 3.70% FS at tt / ss_1v71_m40 / ff_1v89_125; transistors: step 14.6 / 9.6 / 3.78% FS at tt / ss_1v71_m40 / ff_1v89_125 (schematic, step bench in the CI check, 1 ns step, not validated); the ramp is not measured (too costly for CI) |
| DR-24 | the core would be drawn before its stage is final | DR-16's stage fixed and measured at every corner first, then cco2 drawn | cco bench's intervals before the layout; ring_mismatch on the extracted pair | stage final first (DR-16 row above), then reworked for ff (break-before-make pull-up, doc/failures.md) and drawn compact: DRC 0 errors, LVS match, extracted f2 8.73 / 8.12 / 7.78 MHz at tt / ss_1v71_m40 / ff_1v89_125 against 8.77 / 8.31 / 7.74 on the schematic with its wire estimate (`signoff run signoff/cco2.toml`: SIGNOFF PASS); ring_mismatch 3.36% extracted against 2.46% on the schematic (30 samples, tt): unmet extracted, so the models configuration stays on the schematic |
| DR-25 | checks that pass for the wrong reason | make mc runs cco1's pair as an input-referred offset; gm's figure labelled a chopped residual; the layout fault is one LVS catches | make mc record; signoff's fault check | make mc at tt, 30 samples (seeds 1 to 30, schematic, before cco2's source rework): cco2 mismatch 2.74% (mean ± 3σ), cco1 offset 0.256% FS (|mean| + 3σ) against 0.25% FS: unmet, gm chopped residual 1.64% FS, DAC INL 0.017 and DNL 0.021 code; cco2's ring_mismatch on the extracted pair after the rework 2.55% (`signoff sim signoff/thinring.toml cco --corner tt`, 30 samples, 761 s), -3.13 / +3.60% on the schematic with the same seeds; layout fault: cco2_source_via caught by LVS (signoff run signoff/cco2.toml, faults: 1 of 1) |
| DR-26 | the loop slewed too slowly at ss and ff | gm's O2 tail 12 uA (6 uA sinks a side), pwmdac 5 uA | step bench at every corner; gm bench (O2 bound 11.8 uA, 102 uS at tt) | step bench, hand runs (schematic cco2 before its source rework, 0.2 ns, bypass=0): 1.34 / 10.0 / 1.34% FS at tt / ss_1v71_m40 / ff_1v89_125 with pwmdac's balance unit (3958 / 4168 / 3798 s), 1.54 / 9.80 / 1.61% FS before it (at ss_1v71_m40 the code overshot to 127 and stayed clamped for 10 clocks); CI stops the bench after 45 minutes, so the row has no CI figure; loop model (each corner's block numbers, tau1 95 ns, tau2 14 ns) 1.54 / 2.72 / 1.93% FS |
| DR-27 | the transistor loop lagged the ramp | block numbers measured at every corner and carried into the model; loop re-sized from them | ramp at every corner beside the model | previous design: step 14.6 / 9.6 / 3.78% FS at tt / ss_1v71_m40 / ff_1v89_125 at a 1 ns step, which invented the tt figure: 1.14% FS at tt at 0.2 ns (hand run); this design: no step figure (the bench does not end in CI's time); the guard's charge loss slows both paths (guard_gain deck; loop model with the lag 1.54 / 2.72 / 1.54% FS) |
| DR-28 | the guard's short throws away the rings' input-node charge (11 to 14 dB of model SNDR) | the guard steers gm's O2 currents into a dummy diode and the O1 limiter's into another (two common-mode sources of half its tail take its place), never shorting the rings' input nodes; low-Vt steering and demodulator switches; cco1's DC sources low-Vt units at a large overdrive (their noise now reaches cco1 in the guard); pwmdac of stacked units (2.4 uA: it now drives cco2 in both halves) | guard_gain at every corner (each path at least 0.9 of its static gain); the loop model's SNDR with the measured shares; the noise row at every corner | guard_gain (schematic, `signoff sim benches/long.toml guard_gain --corner C`): O1 0.946 / 1.15 / 0.935, O2 0.943 / 1.16 / 0.889 of the static gain at tt / ss_1v71_m40 / ff_1v89_125 (0.889 under the 0.9 asked: the block numbers, 0.847 with the guard held open; pending dr28-o2-share-ff); noise 13.0 / 18.7 / 24.2 uV (hand runs, standard-Vt chopper; with both changes in the CI record, README); loop model SNDR with the measured lags and this design's numbers 83.3 / 81.0 / 79.7 dB (73.8 / 74.2 / 69.2 with the short) |
| DR-29 | the whole circuit costs about a second of simulation a nanosecond | the cost as a design budget: the logic cut (220 cells and 2,666 transistors against 230 and 3,130: lead from four flops clocked by each ring's tap parity, DN lines by inverters, DOUT latched while the sampling clock is low), the bias's start-up boost (reset 1 us in the step bench), the ramp from the operating point with reset held | cost deck (`make cost`): seconds per simulated us, time points a ns, iterations a point, MOSFETs; wall times of the whole-circuit benches | cost deck at tt beside a clean-clone CI run, both at once: 1,703 s a simulated us, 6.06 points a ns, 7.01 iterations a point, 3,720 MOSFETs, against 1,918 s, 6.21, 7.45 and 4,086 on b6ed9ac (11% less; the 0.40 s a ns budget is unmet: pending cost-budget); the step bench 75 clocks (91 before), the ramp 168 (198) |
| DR-30 | the step at ss_1v71_m40 overshoots into the clamp | not fixed yet: the loop's damping at ss with its measured shares (DR-28's fix raises them) | short step deck at ss (count, lead, TA0, TB0 saved), then the step and the ramp at every corner | the review's deck (b6ed9ac): the phase itself runs past the top fold, the count follows it; not yet rerun on this design |
| DR-31 | the input chopper barely conducts at ss_1v71_m40 | chop_in: low-Vt transmission gates (nfet 24/0.15, pfet 72/0.35), local gate inverters, low-Vt reset short; gm's demodulator and guard switches: low-Vt (nfet 1/0.15 or 2/0.15, pfet 2/0.35 or 4/0.35) | avx bench at every corner (rows chop_settling, avx_flatness): time constant at most 3.9 ns, a_vx equal within 0.2% at 0, 0.1, 0.5, 0.9 FS | avx in the clean-clone CI check (schematic, with the guard that keeps the charge): tau 3.57 / 4.63 / 4.77 ns at tt / ss_1v71_m40 / ff_1v89_125 (the 0 FS point; 2.7 to 3.8 ns over 0.1 to 0.9 FS in hand runs), a_vx spread 0.19 / 0.31 / 0.17% (before: 34% at ss_1v71_m40): met at tt; chop_settling unmet at ss and ff, avx_flatness at ss (pending); noise 12.8 / 8.8 / 24.4 uV |
| DR-32 | cco1's offset referred through the wrong gain | the offset referred through the loop's measured kHz per code (guard_gain) | guard_gain at tt with make mc's worst seed against the post's figure | the loop's measured 91.1 kHz a code at tt (guard_gain: 0.946 of the static 96.35) against the 192.7 the mc post divides by: make mc's 0.256% FS becomes about 0.54% FS at 3 sigma, over 0.25% (cco1 not yet resized; pending cco1-offset); guard_gain with make mc's worst seed not run |
| DR-33 | the cco1 slip check cannot see a slip | cco1's phase difference from its rings' tap-0 edges (two saved nets in the step, ramp and overload decks), slips counted as fold crossings with 0.02 cycle hysteresis, the excursion from the middle of the detector's half cycle (dsm_measure.ring_turns) | pytest: synthetic transits at 0.07 and 0.35 cycle a us each count one, both signs, five folds counted five times, a stopped ring fails | tests pass (`make test`); on transistors: a short step deck at tt wrote both taps (the step bench's first 19 clocks) |
| DR-34 | a request re-asserted while the event is high is never clocked | not built; proposed: end the event once the new Q5 has reached the request, re-arm only after its delayed copy has fallen | the mapped logic on transistors with PWL taps at every corner: a fold then a reversal 0.5 to 3 ns later in 0.1 ns steps | a reversal 0.5 to 3 ns after a crossing cannot come from clean tap edges (each lead sample depends on the phase difference alone), only from overlapping write pulses at a fold, so the deck (epd_rearm) sweeps the two rings' tap-0 edges 0.4 ns either way in 0.05 ns steps: at tt and ss_1v71_m40 Q5 equals lead in all 17 cases, no case reverses lead, so the re-arm was not exercised; at +0.40 ns lead went to 1 where clean edges give 0 (not explained); ff_1v89_125 not run (hand runs of `signoff sim benches/long.toml epd_rearm --corner C`); an Icarus check of the RTL that forces reversals gives event lows under 1.1 ns for reversals 0.5 to 2.6 ns after a crossing, and the epd bench shows 0.53 / 0.61 ns at tt / ff_1v89_125 (DR-15) |
| DR-35 | the cco bench does not load the taps as the circuit does | the cco and freq benches load each tap with the mapped logic's own cells on it and the top level's tap wire (tap_loads, written by make from the mapped logic); the cco bench's tap rows take the worse of 10 uA and 12 uA a ring | tap_spacing_min / tap_spacing_max and DR-4's clearance on the loaded benches at every corner | cco bench, extracted pair, 220-cell logic (hand runs, `signoff sim signoff/thinring.toml cco --corner C --samples 0`): 0.84 to 1.26 at tt (1.26 at 12 uA over the 1.25 row, tap 0's late falling edge; 1.23 at 10 uA), 0.89 to 1.20 at ss_1v71_m40, 0.77 to 1.25 at ff_1v89_125; freq bench (loaded taps, pwmdac of stacked units): nearest ratio 0.22 / 1.94 / 4.75% away at tt / ss_1v71_m40 / ff_1v89_125 (f2 10.02 / 9.07 / 9.14 MHz) against DR-4's 3% |
| DR-36 | checks stopped by the clock | not fixed: the ramp and the step still cost more than CI's two hours allow (DR-29) | the CI record: every loop bench ends with its figures at every corner | clean-clone CI check of 401c876: the ramp and the step stopped at 2 and 30 minutes at every corner (no figure); the detector bench started 36 minutes into signoff's run behind the cco bench's 30 samples and had not ended after 100 minutes of CI when this record was closed; the other benches ended with their figures |
| DR-37 | the step settles above its target | not fixed; cause not shown | step bench at every corner; start-up row | fails on transistors at every corner (runs outside the project's benches); start-up fails at ff_1v89_125 with a 1 µs reset |
