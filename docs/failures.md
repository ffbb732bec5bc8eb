# Design failures met on the way

Each entry: what failed, its cause, and the fix. Figures name the run that showed them.

## The whole circuit's simulation cost (first estimate)
- Seen: a timing probe of two 15-stage rings of kit inverters with 100 kit flip-flops beside them
  took 500 s of ngspice for 0.5 us (tt); the rings alone took 3 s. About 5 to 9 us per transistor
  per Newton iteration, with the maximum time step held at 0.1 ns by the .tran step.
- Cause: every kit-cell transistor is evaluated at every time step, quiet or not, and a 0.1 ns
  .tran step forced 10 time points per ns.
- Fix: the benches let the rings' edges set the time step (`.tran 0.5n ... 0 1n`), use
  `.option bypass=1 klu` in transients (not in .noise), and the logic keeps little at ring rate.

## Loop gain of the second-order path (model)
- Seen: with the first numbers of the block contracts (cco1 25 MHz/V, PWM ±1.25 MHz), the loop
  model's ramp error was 1.5 to 1.6% FS, near the 2% FS row, almost all of it at the ramp's start.
- Cause: a slow second-order path: cco1 took tens of clocks to build the phase that the ramp
  needs, and the first-order path alone lags a ramp.
- Fix: cco1 55 MHz/V and PWM ±3 MHz (model: 0.73% FS, `python3 model/thinring_model.py`).
