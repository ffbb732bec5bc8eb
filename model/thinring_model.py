"""Behavioural model of thinring_dsm's loop, first cut: ideal rings, quantiser and DAC; gm as tanh.

The state is the two phase differences, in cycles:
    phi1  of cco1 (the first integrator), whose XOR taps have duty 2·phi1 on [0, 0.5] (folding outside)
    phi2  of cco2 (the second integrator and quantiser core), 32 codes per cycle
and, with w(t) = 1 while CLK is high (the guard shorts gm's outputs while CLK is low):
    e(t)        = x(t) - y(t)                              error in full scales; y is the DAC's code
    v(t)        = a_vx · e(t)                              volts at gm's input (C_in/C_tot · FS)
    dphi1/dt    = w(t) · F1 · tanh(G1 · v / F1)            cco1, bounded at ±F1 (DR-6)
    dphi2/dt    = w(t) · F2 · tanh(G2 · v / F2)            feed-forward into cco2
                + FP · (2·duty(phi1) - 1)                  PWM of cco1's taps into cco2
    code        = clip(64 + floor(32 · phi2), 0, 127)      sampled at each rising CLK edge + t_s
    y           = (code - 63.5) / 63.5                     NRZ from t_d after that edge
G1, G2 are Hz of frequency difference per volt; F1, F2, FP the bounds in Hz.
This first cut stands for the loop's design numbers (the project's block contracts, "Loop"); the
fit of its parameters from block benches, the chopper, noise and mismatch come with the model's
own work (plan of work, step 3).
"""

import argparse
import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import dsm_measure as measure  # noqa: E402

T = 62.5e-9


@dataclasses.dataclass
class Loop:
    a_vx: float = 0.40      # V at gm's input per full scale of error (C_in/C_tot · 0.636 V)
    G2: float = 127e6       # Hz/V: feed-forward into cco2
    F2: float = 10e6        # Hz: its bound (gm saturated)
    G1: float = 55e6        # Hz/V: into cco1
    F1: float = 0.6e6       # Hz: its bound
    FP: float = 3e6         # Hz: PWM at the ends of cco1's XOR range
    t_s: float = 1.2e-9     # s: sampling tap after the rising CLK edge
    t_d: float = 3e-9       # s: DAC update after the edge (window, flops, drivers)
    phi1_0: float = 0.25    # cco1 released a quarter cycle apart (DR-7)
    dt: float = 0.25e-9     # s: integration step


def xor_duty(phi1):
    """Duty of an XOR of two equal square waves phi1 cycles apart."""
    p = phi1 % 1.0
    return 2 * p if p < 0.5 else 2 - 2 * p


def simulate(loop, x, clocks):
    """Codes sampled at each rising CLK edge (edge n at n·T) for an input x(t) in full scales."""
    steps = int(round(T / loop.dt))
    sample_step, dac_step = int(round(loop.t_s / loop.dt)), int(round(loop.t_d / loop.dt))
    phi1, phi2, y, pending = loop.phi1_0, 0.0, 0.0, None
    codes, phi1_seen = [], [phi1]
    for n in range(clocks):
        for k in range(steps):
            t = n * T + k * loop.dt
            if k == sample_step:
                pending = int(np.clip(64 + np.floor(32 * phi2), 0, 127))
                codes.append(pending)
            if k == dac_step and pending is not None:
                y = (pending - 63.5) / 63.5
            v = loop.a_vx * (x(t) - y)
            w = 1.0 if k < steps // 2 else 0.0
            phi1 += w * loop.F1 * np.tanh(loop.G1 * v / loop.F1) * loop.dt
            phi2 += (w * loop.F2 * np.tanh(loop.G2 * v / loop.F2) + loop.FP * (2 * xor_duty(phi1) - 1)) * loop.dt
            phi1_seen.append(phi1)
    return np.array(codes), np.array(phi1_seen)


def ramp_input(t):
    """The ramp bench's input: -0.9 FS for 32 clocks, then to +0.9 FS over 128 clocks."""
    return -0.9 + 1.8 * np.clip((t - 32 * T) / (128 * T), 0, 1)


def step_input(t):
    """The step bench's input: zero for 32 clocks, then +0.9 FS."""
    return 0.9 if t >= 32 * T else 0.0


def ramp_figures(loop):
    codes, phi1 = simulate(loop, ramp_input, 166)
    ideal = measure.ideal_codes(np.arange(len(codes)) * T, T, lambda t: measure.FS_V * ramp_input(t))
    return {"ramp_err_pctfs": measure.worst_average_error_pctfs(codes[32:160], ideal[32:160]),
            "ramp_cco1_excursion_cycles": float(np.max(np.abs(phi1 - loop.phi1_0)))}


def step_figures(loop):
    codes, phi1 = simulate(loop, step_input, 60)
    ideal = measure.ideal_codes(np.arange(len(codes)) * T, T, lambda t: measure.FS_V * np.vectorize(step_input)(t))
    settle = measure.settle_clock(codes, ideal, 32, 2.0)
    return {"step_err_pctfs": abs(measure.average_error_at_pctfs(codes, ideal, 56)),
            "step_settle_clock": float(settle if settle is not None else len(codes)),
            "step_cco1_excursion_cycles": float(np.max(np.abs(phi1 - loop.phi1_0)))}


def main():
    parser = argparse.ArgumentParser(description="thinring_dsm loop model: ramp and step figures")
    for field in dataclasses.fields(Loop):
        parser.add_argument(f"--{field.name}", type=float, default=field.default)
    loop = Loop(**vars(parser.parse_args()))
    for name, value in {**ramp_figures(loop), **step_figures(loop)}.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
