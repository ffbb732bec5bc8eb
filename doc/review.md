# Design review findings: fixes and tests

The first review of the plan found DR-1 to DR-13 (the plan's design review). For each: what it
found, the fix as built, the test or run that covers it, and its latest result with the run that
made it. "Not yet run" and "not built yet" are said plainly. The second review's cases are in
doc/design_review.rst.

| Finding | What it found | Fix in the design | Test or run | Latest result |
|---|---|---|---|---|
| DR-1 | DOUT as a point sample of an unshaped asynchronous code: 56 to 59 dB | DAC from the registered 18-line sample taken in the window (NRZ) | model SNDR ≥ 85 dB with ideal analog; sweep over f2 | not built yet (model SNDR) |
| DR-2 | chop-edge settling: gain error of several % | guard while CLK is low in every period (31 ns ≥ 8·τ_in), R_on ≤ 500 Ω, one retimed CH | ramp with 1 kΩ and with 100 Ω sources (`make ramp-100ohm`) | not yet run: the 1 kΩ ramp does not meet its row yet, so the comparison waits for it |
| DR-3 | one XOR ripples the code by 13 to 24 codes | cco1 a 5-stage pair, 5 XOR taps each steering I_pwm/5 | ripple bench: code ripple p-p | 0.90 code p-p with cco1 held off its middle, 0.15 at the middle (schematic, `signoff sim ... ripple --corner tt`); corners not run |
| DR-4 | frequency plan on low-order ratios | f1 ≈ 1.1 MHz, f2 ≈ 9 MHz, N = 5 | freq bench: f1, f2, ratios' clearance | f1 1.07 MHz, f2 9.04 MHz, nearest low-order ratio 5.86% away (f2/f_CLK near 3/5) (schematic, `signoff sim ... freq --corner tt`); corners not run, and f2 will move more than 3% over them |
| DR-5 | step row against slew and type-2 overshoot | feed-forward slew, loop numbers of the block contracts | step bench: settle clock; loop model | loop model with the built numbers: within 2% FS from clock 23 (`python3 model/thinring_model.py --G2 58e6 --F2 6.15e6 --G1 41e6 --F1 0.75e6 --FP 2.6e6`); step bench on transistors: within 2% FS from clock 23 at tt (0.43% FS at clock 24), never within 2% FS at ff_1v89_125 (2.72% at clock 24) (schematic, `signoff sim ... step`); ss not measured |
| DR-6 | cco1 winds past its detector's range | O1 drive bounded in gm | ramp and step benches: cco1 excursion and slips | ramp: cco1 0.24 cycle from its middle, 0 slips, at tt and ff_1v89_125 (schematic, `signoff run`): inside the range but at its edge, while the count itself slipped |
| DR-7 | reset leaves the loop's state to chance | RST stops all four rings, releases them on the first CLK, parks VX and the demodulator | start-up with 1 µs and 5 µs resets and .ic kicks on ring B of each pair (`make startup`, 8 cases) | 1 µs resets, all four kick cases: 58.8, 5.1, 58.5 and 58.6 code at clock 24, outside 63.5 ± 0.6 (schematic, tt, `make startup`); the code drifts down at zero input and, with cco1 kicked, slips by whole half-cycles at the 63/64 fold. The 5 µs cases: see the closing record below |
| DR-8 | Q5 as a stored bit drifts from the rings | level requests, direction latch, Q5 == lead invariant, retimed lead, Gray count | Icarus test of the RTL (`make test-logic`): release at 16 phases, 184 fold crossings across the window, double AND pulses, a Gray-count event | 226 passed, 0 failed (RTL with the kit's functional cell models; also 226 passed on the mapped netlist, by hand) |
| DR-9 | saturation folds the code back | clamp at 0 and 7, full scale held | Icarus test: 3 half-cycles past each end and back; overload bench | Icarus: passed (in the 226); overload bench not built yet |
| DR-10 | DOUT captures an asynchronous code | window at the edge, sampling at a mid-window tap, DOUT encoded on the next edge | logic_gate bench (window, sampling tap); spike count on the ramp | ramp spikes: 43 at tt, 33 at ff (the count slips; `signoff run`); window 2.06 ns, sampling 1.10 ns after CLK at tt; window 1.61 ns, sampling 0.99 ns at ss_1v71_m40 (schematic, `signoff sim ... logic_gate`): the sampling tap misses the review's 1.2 ns at ss (open) |
| DR-11 | unchopped currents into cco1 | cco1's rings fed only through the demodulator | noise bench includes the loads and the O1 path; `make mc` offset | noise at O1 13.7 µV (tt), 23.0 µV (ss), 19.1 µV (ff) (schematic, `signoff sim ... noise`); the mismatch offset run is not built yet |
| DR-12 | chopped-noise estimate counts each sideband twice | 4/(π²k²) per sideband, with the guard's duty | noise post's unit tests (tests/test_noise_post.py) | a white density returns within 1% (w = 1) and √2 higher with the 50% guard; a tone at f_CH ± f folds by 4/π² (pytest, in `make test`) |
| DR-13 | simulation and CI time | little logic at ring rate, saved nodes only, physics-set time step | wall times printed by the whole-circuit benches | ramp 3043 s at tt and 2903 s at ff_1v89_125 (schematic, `signoff run` in a clean clone, other simulations beside it): over the 30-minute budget |
