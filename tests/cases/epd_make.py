"""Writes the epd post's known-answer records (tests/cases/epd_known/): run once, from the project root.

Five cases of 6 clocks, released at edges 3, 12, 21, 30 and 39 as the deck releases them (RST_N up a
quarter period before the edge, down a quarter period after edge R + 7). In each case both rings
start 20 ns after the release edge at 8 MHz -/+ df/2, so the phase is df * (t - t0) exactly and the
detector's ideal code is floor(64 + 32 * phase), clamped. DOUT after edge n + 1 carries the code of
edge n + 1.5 ns, except two planted faults: sample 3 of "gated" 3 codes high (a late clock) and
sample 2 of "reversal" 20 codes low (a slip). Clock nets: ta0, clk and xdut.ev, whose pulses are
0.7 ns (in "gated"), 1.5 ns (in "sweep") and 0.3 ns (in reset, not counted).
"""

import math
from pathlib import Path

VDD, T, TCLK0, EDGE = 1.8, 62.5e-9, 20e-9, 0.2e-9
RELEASES = [3, 12, 21, 30, 39]
DF = [4e6, -4e6, 2e6, 0.5e6, -6e6]          # continuous, gated, reversal, dither, sweep
F0, START = 8e6, 20e-9
STOP = TCLK0 + 47 * T
FAULTS = {(1, 3): +3, (2, 2): -20}


def phase_at(t):
    for k, r in enumerate(RELEASES):
        t0 = TCLK0 + r * T + START
        if TCLK0 + r * T <= t < TCLK0 + (r + 7.25) * T:
            return k, DF[k] * max(0.0, t - t0)
    return None, 0.0


def steps():
    """Each signal as a list of (time, level 0/1) changes; levels ramp over EDGE."""
    sig = {name: [] for name in ["clk", "rst_n", "ta0", "tb0", "ev"] + [f"dout{b}" for b in range(7)]}
    for n in range(47):
        sig["clk"] += [(TCLK0 + n * T, 1), (TCLK0 + (n + 0.5) * T, 0)]
    for r in RELEASES:
        sig["rst_n"] += [(TCLK0 + (r - 0.25) * T, 1), (TCLK0 + (r + 7.25) * T, 0)]
        for name, sign in (("ta0", 1), ("tb0", -1)):
            f = F0 + sign * DF[RELEASES.index(r)] / 2
            t, level = TCLK0 + r * T + START, 0
            while t < TCLK0 + (r + 7.25) * T:
                level ^= 1
                sig[name].append((t, level))
                t += 0.5 / f
            if level:
                sig[name].append((TCLK0 + (r + 7.25) * T + 1e-9, 0))
    code_prev = 64
    sig["dout6"].append((0.0, 1))                   # DOUT = 64 from the start, as in reset
    for n in range(1, 47):
        k, phase = phase_at(TCLK0 + (n - 1) * T + 1.5e-9)
        code = 64
        if k is not None and TCLK0 + n * T < TCLK0 + (RELEASES[k] + 7.25) * T:
            code = min(127, max(0, math.floor(64 + 32 * phase)))
            code += FAULTS.get((k, n - 1 - RELEASES[k]), 0)
        if code != code_prev:
            for b in range(7):
                if (code >> b) & 1 != (code_prev >> b) & 1:
                    sig[f"dout{b}"].append((TCLK0 + n * T + 0.5e-9, (code >> b) & 1))
            code_prev = code
    for t, width in ((TCLK0 + 13 * T + 10e-9, 0.7e-9), (TCLK0 + 41 * T + 20e-9, 1.5e-9), (TCLK0 + 10.5 * T, 0.3e-9)):
        sig["ev"] += [(t, 1), (t + width, 0)]
    for name in sig:
        sig[name].sort()
    return sig


def level(changes, t):
    """Volts at t of a signal that ramps over EDGE to each new level."""
    value = 0.0
    for tc, lv in changes:
        if t >= tc + EDGE:
            value = float(lv)
        elif t > tc:
            return VDD * (value + (lv - value) * (t - tc) / EDGE)
        else:
            break
    return VDD * value


def write(path, names, sig):
    """names: header name, or header name = signal key."""
    keys = [name.split("=")[-1] for name in names]
    names = [name.split("=")[0] for name in names]
    times = {0.0, STOP}
    for key in keys:
        for tc, _ in sig[key]:
            times.update((tc, tc + EDGE))
    rows = sorted({round(t, 13) for t in times if 0 <= t <= STOP})
    with open(path, "w") as out:
        out.write(" ".join(["time"] + names) + "\n")
        for t in rows:
            out.write(" ".join([f"{t:.9e}"] + [f"{level(sig[key], t):.4g}" for key in keys]) + "\n")


def main():
    folder = Path(__file__).parent / "epd_known"
    folder.mkdir(exist_ok=True)
    sig = steps()
    write(folder / "epd.txt", ["clk", "rst_n"] + [f"dout{b}" for b in range(6, -1, -1)] + ["ta0", "tb0"], sig)
    write(folder / "epd_clocks.txt", ["ta0", "xdut.ev=ev", "clk"], sig)


if __name__ == "__main__":
    main()
