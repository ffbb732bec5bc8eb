"""Figures of the step bench (benches/step.sp) from the step.txt that it wrote.

startup_err_pctfs: zero input, 8-cycle average of samples 17..24 after reset release, % FS (row startup).
err_pctfs: the 8-cycle average of samples 17..24 after the step to +90% FS, % FS (row step).
step_settle_clock: the clock after the step from which every 8-cycle average stays within 2% FS (DR-5).
Also the peak code, the spike count (DR-10) and cco1's peak excursion from the middle of its
detector's range and its slips, from its rings' tap-0 edges (DR-6, DR-33).
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import dsm_measure as m

T = 62.5e-9
TCLK0 = 20e-9
RELEASE_EDGE = 16       # sample 0: the rising edge at which reset is released (1 us after power-up)
STEP_AT = 32
VFS = 0.6364
SIGNALS = ["clk", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "i_vdd", "i_vref", "c1a", "c1b"]


def input_diff(t):
    """The bench's differential input: zero, then +90% FS from sample STEP_AT's edge."""
    return np.where(np.asarray(t) >= TCLK0 + (RELEASE_EDGE + STEP_AT) * T, 0.9 * VFS, 0.0)


def measure(path, vdd):
    time, data = m.read_wrdata(path, SIGNALS)
    release = TCLK0 + RELEASE_EDGE * T
    edges, codes = m.samples_from(time, data["clk"], [data[f"d{k}"] for k in range(6, -1, -1)], vdd, T, release)
    if len(codes) < STEP_AT + 25:
        raise m.MeasureError(f"only {len(codes)} samples after reset, the step needs {STEP_AT + 25}")
    ideal = m.ideal_codes(edges, T, input_diff)
    after = time >= release
    excursion, slips = m.ring_turns(time[after], data["c1a"][after], data["c1b"][after], vdd)
    settle = m.settle_clock(codes, ideal, STEP_AT, 2.0)
    return {
        "startup_err_pctfs": abs(m.average_error_at_pctfs(codes, ideal, 24)),
        "err_pctfs": abs(m.average_error_at_pctfs(codes, ideal, STEP_AT + 24)),
        "step_settle_clock": float(settle) if settle is not None else float(len(codes)),
        "peak_code": float(codes.max()),
        "spikes": float(m.spike_count(codes)),
        "cco1_peak_excursion_cycles": excursion,
        "cco1_slips": float(slips),
    }


def analysis_seconds(log):
    """ngspice's own analysis time, from the deck's log (the deck runs `rusage time`) (DR-13)."""
    try:
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    except OSError as error:
        raise m.MeasureError(f"can't read {log}: {error.strerror}") from None
    if not found:
        raise m.MeasureError(f"{log} has no analysis time")
    return float(found[-1])


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"step: {missing} is not set: this post runs under signoff")
    try:
        figures = measure(folder / "step.txt", vdd)
        figures["wall_s"] = analysis_seconds(folder / "run.log")
    except m.MeasureError as error:
        sys.exit(f"step: {error}")
    for name, value in figures.items():
        print(m.format_figure(name, value))


if __name__ == "__main__":
    main()
