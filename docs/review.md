# Design review findings: fixes and tests

The first review of the plan found DR-1 to DR-13 (the plan's design review). For each: what it
found, the fix as built, the test or run that covers it, and its latest result with the run that
made it. "Not yet run" and "not built yet" are said plainly. The second review's cases are in
doc/design_review.rst.

| Finding | What it found | Fix in the design | Test or run | Latest result |
|---|---|---|---|---|
| DR-1 | DOUT as a point sample of an unshaped asynchronous code: 56 to 59 dB | DAC from the registered 18-line sample taken in the window (NRZ) | model SNDR ≥ 85 dB with ideal analog; sweep over f2 | not built yet (model SNDR) |
| DR-2 | chop-edge settling: gain error of several % | guard while CLK is low in every period (31 ns ≥ 8·τ_in), R_on ≤ 500 Ω, one retimed CH | ramp with 1 kΩ and with 100 Ω sources (`make ramp-100ohm`) | not yet run |
| DR-3 | one XOR ripples the code by 13 to 24 codes | cco1 a 5-stage pair, 5 XOR taps each steering I_pwm/5 | ripple bench: code ripple p-p | not yet run |
| DR-4 | frequency plan on low-order ratios | f1 ≈ 1.1 MHz, f2 ≈ 9 MHz, N = 5 | freq bench: f1, f2, ratios' clearance | not yet run |
| DR-5 | step row against slew and type-2 overshoot | feed-forward slew, loop numbers of the block contracts | step bench: settle clock; loop model | not yet run |
| DR-6 | cco1 winds past its detector's range | O1 drive bounded in gm | ramp and step benches: cco1 excursion and slips | not yet run |
| DR-7 | reset leaves the loop's state to chance | RST stops all four rings, releases them on the first CLK, parks VX and the demodulator | start-up with 1 µs and 5 µs resets and .ic kicks | not yet run |
| DR-8 | Q5 as a stored bit drifts from the rings | level requests, direction latch, Q5 == lead invariant, retimed lead, Gray count | Icarus test of the RTL (`make test-logic`) | not yet run |
| DR-9 | saturation folds the code back | clamp at 0 and 7, full scale held | Icarus test: saturation and back; overload bench | not yet run (overload bench not built yet) |
| DR-10 | DOUT captures an asynchronous code | window at the edge, sampling at a mid-window tap, DOUT encoded on the next edge | logic_gate bench; spike count on the ramp | not yet run |
| DR-11 | unchopped currents into cco1 | cco1's rings fed only through the demodulator | noise bench includes the loads; `make mc` offset | not yet run |
| DR-12 | chopped-noise estimate counts each sideband twice | 4/(π²k²) per sideband, with the guard's duty | noise post's unit tests | not yet run |
| DR-13 | simulation and CI time | little logic at ring rate, saved nodes only, physics-set time step | wall times printed by the whole-circuit benches | not yet run |
