# Design review findings: fixes and tests

The first review of the plan found DR-1 to DR-13 (the plan's design review); the review of the first
whole-circuit cut found DR-14 to DR-20, the review of the plan for the detector, corners and core
DR-21 to DR-25, and the rerun at default tolerances DR-26 and DR-27. For each: what it found, the fix as built, the test or run that covers it, and its latest result with the run that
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
| DR-7 | reset leaves the loop's state to chance | RST stops all four rings, releases them on the first CLK, parks VX and the demodulator | start-up with 1 µs and 5 µs resets and .ic kicks on ring B of each pair (`make startup`, 8 cases) | 1 µs resets, all four kick cases: 58.8, 5.1, 58.5 and 58.6 code at clock 24, outside 63.5 ± 0.6 (schematic, tt, `make startup`); the code drifts down at zero input and, with cco1 kicked, slips by whole half-cycles at the 63/64 fold. The 5 µs cases: see the closing record below |
| DR-8 | Q5 as a stored bit drifts from the rings | level requests, direction latch, Q5 == lead invariant, retimed lead, Gray count | Icarus test of the RTL (`make test-logic`): release at 16 phases, 184 fold crossings across the window, double AND pulses, a Gray-count event | 226 passed, 0 failed (RTL with the kit's functional cell models; also 226 passed on the mapped netlist, by hand) |
| DR-9 | saturation folds the code back | clamp at 0 and 7, full scale held | Icarus test: 3 half-cycles past each end and back; overload bench | Icarus: passed (in the 226); overload bench not built yet |
| DR-10 | DOUT captures an asynchronous code | window at the edge, sampling at a mid-window tap, DOUT encoded on the next edge | logic_gate bench (window, sampling tap); spike count on the ramp | window 2.12 ns, sampling 1.49 ns after CLK at tt; window 1.59 ns, sampling 1.24 ns at ss_1v71_m40 (schematic, `signoff sim ... logic_gate`, sampling edge moved one delay cell later); step bench spikes: 14 at tt, 0 at ss_1v71_m40 and ff_1v89_125 (CI check, 1 ns step) |
| DR-11 | unchopped currents into cco1 | cco1's rings fed only through the demodulator | noise bench includes the loads and the O1 path; `make mc` offset | noise at O1 13.7 µV (tt), 23.0 µV (ss), 19.1 µV (ff) (schematic, `signoff sim ... noise`); the mismatch offset run is not built yet |
| DR-12 | chopped-noise estimate counts each sideband twice | 4/(π²k²) per sideband, with the guard's duty | noise post's unit tests (tests/test_noise_post.py) | a white density returns within 1% (w = 1) and √2 higher with the 50% guard; a tone at f_CH ± f folds by 4/π² (pytest, in `make test`) |
| DR-13 | simulation and CI time | little logic at ring rate, saved nodes only, physics-set time step | wall times printed by the whole-circuit benches | ramp 3043 s at tt and 2903 s at ff_1v89_125 (schematic, `signoff run` in a clean clone, other simulations beside it): over the 30-minute budget |
| DR-14 | the benches' relaxed tolerances hid the detector's pulses | default tolerances with a 1 ns maximum step in every whole-circuit bench and the epd bench; detector pulses of 1.6 ns and more | epd bench at tt under three settings: default tolerances with a 0.2 ns step (reference), with a 1 ns step, and the first cut's relaxed ones | epd bench at tt on the first three-tap detector (make epd-settings): against default tolerances with a 0.2 ns step (0 slips, 3 late clocks, 3507 s), a 1 ns step gave 27 slips and 14 late clocks (worst sample 65 codes and worst 8-cycle average 63.4 codes apart, 2929 s) and the relaxed settings 37 and 19 (2094 s): both rejected; the epd bench runs at 0.2 ns, the whole-circuit benches at 1 ns, not validated (schematic) |
| DR-15 | the detector's pulses under 1 ns | lead written by a 1.6 ns pulse 4.3 ns after its edge (eleven and four delay cells); the event held about 2 ns (Q5 reaches the request through four delay cells) | epd bench: narrowest pulse on each clock net, every corner | narrowest: lead write pulse 1.33 / 0.91 ns, event 0.11 / 0.29 ns (a pulse cut by the window's opening), sampling clock's low pulse 1.07 / 0.81 ns at tt / ss_1v71_m40 (schematic, epd bench in the CI check): DR-15's 1.5 ns is not met on the event and at ss |
| DR-16 | taps bunched in pairs (intervals 1 and 6 ns for 3.5) | restorer threshold at the stage's equal-spacing level, stage 0's reset switch under its starving device | cco bench: 30 intervals a cycle over T2/30 (rows tap_spacing_min, tap_spacing_max) | 0.943 to 1.064 at tt, 0.983 to 1.049 at ss_1v71_m40, 0.957 to 1.051 at ff_1v89_125 (schematic, `signoff sim ... cco`, no mismatch); 0.877 to 1.127 over 30 mismatch samples at tt |
| DR-17 | idle code off mid-scale, slips at zero input | the stale-Q5 cause of DR-21 removed (lead from both rings' taps 0, 5, 10, written in sample order) | epd bench's dither case about 63|64 with the guard; step bench's start-up row; `make startup` | dither about 63|64 with the guard: 0 slips, 0 late clocks, 1.74 / 2.36 code p-p at tt / ss_1v71_m40 for ±2 codes applied (no dead zone) (schematic, epd bench in the CI check); start-up: 11.2 / 0.20 / 3.15% FS at tt / ss_1v71_m40 / ff_1v89_125 (step bench in the CI check, 1 ns step, not validated): single-sample spikes at tt, an offset of about 2 codes at ff; `make startup` not rerun on this detector |
| DR-18 | the loop model's detector was ideal | model/thinring_model.py carries lead's taps and rings, its retiming, the window, the Gray count and clamp, the guard and the tap spacing | the model's epd cases and ramp and step beside the transistor figures | model: detector as built tracks 18.75 / 17.75 / 13.0 MHz at tt / ss_1v71_m40 / ff_1v89_125 (`python3 model/thinring_model.py --epd --corner C`); model agreement on the ramp not built yet (pending) |
| DR-19 | a functional logic bench cannot see races | the detector is accepted on transistors | epd bench at every corner in CI, row epd_slips = 0 | 0 slips at tt (17.45 MHz applied, 13 late clocks) and ss_1v71_m40 (14.6 MHz, 10), 9 at ff_1v89_125 (15.8 MHz, 8 in the continuous case) (schematic, epd bench in the clean-clone CI check, 0.2 ns step) |
| DR-20 | simulation cost against fidelity | pulses a 1 ns step resolves; only DOUT, CLK, supplies saved | wall times printed by each whole-circuit bench | epd bench 3769 / 3931 s at tt / ss_1v71_m40 (0.2 ns step); step bench 3393 / 3830 / 2747 s at tt / ss_1v71_m40 / ff_1v89_125 (1 ns step); the ramp needs about 2.5 hours a corner by the step's rate and is stopped in CI (CI check in a clean clone, 8 cores) |
| DR-21 | lead updated too rarely for the loop's slew | lead from taps 0, 5 and 10 of both rings, each sample written a fixed 4.3 ns later; at tt the fast ring's six edges a cycle bound the update at T_fast/6 | loop model's lead rule and epd cases; epd bench at 1.25 x (gm's O2 bound + pwmdac) in both signs, continuous and gated | model: 18.75 / 17.75 / 13.0 MHz tracked at tt / ss_1v71_m40 / ff_1v89_125 (`python3 model/thinring_model.py --corner C --epd`), so ff's 15.8 MHz was expected to slip; transistors: 0 / 0 / 9 slips (epd bench, CI check) |
| DR-22 | "same codes" cannot be the settings test | comparison by tolerance: every sample within 1 code, same slips and late clocks, 8-cycle averages within 0.1 code (scripts/compare_runs.py, with tests) | that comparison on the epd bench at tt | epd bench at tt on the first three-tap detector (make epd-settings): against default tolerances with a 0.2 ns step (0 slips, 3 late clocks, 3507 s), a 1 ns step gave 27 slips and 14 late clocks (worst sample 65 codes and worst 8-cycle average 63.4 codes apart, 2929 s) and the relaxed settings 37 and 19 (2094 s): both rejected; the epd bench runs at 0.2 ns, the whole-circuit benches at 1 ns, not validated (schematic); the whole circuit's first 16 clocks of the ramp and step under both settings not yet run |
| DR-23 | the corners closed without the model | the loop model with each corner's measured block numbers (gm, cco2, pwmdac, cco1, summing node) chose gm's O2 bound and pwmdac's current | model step and ramp per corner beside the transistor figures | model (12 uA, 5 uA): ramp 1.52 / 1.49 / 4.08% FS, step 0.16 / 0.24 / 3.70% FS at tt / ss_1v71_m40 / ff_1v89_125; transistors: step 14.6 / 9.6 / 3.78% FS at tt / ss_1v71_m40 / ff_1v89_125 (schematic, step bench in the CI check, 1 ns step, not validated); the ramp is not measured (too costly for CI) |
| DR-24 | the core would be drawn before its stage is final | DR-16's stage fixed and measured at every corner first, then cco2 drawn | cco bench's intervals before the layout; ring_mismatch on the extracted pair | stage final first (DR-16 row above); drawn pair DRC 0 errors, LVS match, extracted f2 4.77 MHz against 8.25 on the schematic, ring_mismatch 3.02% extracted (30 samples, tt): the drawing's wire on the stage nodes halves f2 (doc/failures.md) |
| DR-25 | checks that pass for the wrong reason | make mc runs cco1's pair as an input-referred offset; gm's figure labelled a chopped residual; the layout fault is one LVS catches | make mc record; signoff's fault check | make mc at tt, 30 samples (seeds 1 to 30, schematic): cco2 mismatch 2.74% (mean ± 3σ), cco1 offset 0.256% FS (|mean| + 3σ) against 0.25% FS: unmet, gm chopped residual 1.64% FS, DAC INL 0.017 and DNL 0.021 code; layout fault: cco2_source_via caught by LVS (signoff run signoff/cco2.toml, faults: 1 of 1) |
| DR-26 | the loop slewed too slowly at ss and ff | gm's O2 tail 12 uA (6 uA sinks a side), pwmdac 5 uA | step bench at every corner; gm bench (O2 bound 11.8 uA, 102 uS at tt) | step 14.6 / 9.6 / 3.78% FS at tt / ss_1v71_m40 / ff_1v89_125 (schematic, step bench in the CI check, 1 ns step, not validated); the ramp is not measured (too costly for CI) |
| DR-27 | the transistor loop lagged the ramp | block numbers measured at every corner and carried into the model; loop re-sized from them | ramp at every corner beside the model | step 14.6 / 9.6 / 3.78% FS at tt / ss_1v71_m40 / ff_1v89_125 (schematic, step bench in the CI check, 1 ns step, not validated); the ramp is not measured (too costly for CI) |
