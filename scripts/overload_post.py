"""Figures of the overload bench (benches/overload.sp, DR-9) from the overload.txt that it wrote.

err_pctfs: the 8-cycle average of samples 113..120 (24 clocks after the overload ends) against the
           +50% FS code, in % FS.
folded:    1 when a sample jumps from near the top (112 or more) to below 64 while the input is
           positive (from the first sample of the overload on), else 0; fold_count counts them.
Also the lowest code while the overload lasts (after its first 8 clocks: a fold shows there too),
the peak code, cco1's peak excursion from the middle of its detector's range and its slips
(turns counted from its rings' tap-0 edges, DR-33: the rings wind up at the clamp) and the wall
time of ngspice.
"""

import os
import sys
from pathlib import Path

import numpy as np

import dsm_measure as m
from step_post import analysis_seconds

T = 62.5e-9
TCLK0 = 20e-9
RELEASE_EDGE = 32
OVER_AT, BACK_AT = 32, 96          # samples at which +150% FS starts and +50% FS follows
MEASURE_AT = BACK_AT + 24
NEAR_TOP, BELOW = 112, 64
VFS = 0.6364
SIGNALS = ["clk", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "i_vdd", "i_vref", "c1a", "c1b"]


def input_diff(t):
    """The bench's differential input (V): zero, +150% FS, then +50% FS."""
    t = np.asarray(t, float)
    t_over, t_back = TCLK0 + (RELEASE_EDGE + OVER_AT) * T, TCLK0 + (RELEASE_EDGE + BACK_AT) * T
    return np.where(t < t_over, 0.0, np.where(t < t_back, 1.5 * VFS, 0.5 * VFS))


def fold_count(codes, start=OVER_AT):
    """Samples from `start` on that fall from NEAR_TOP or above to below BELOW (input positive)."""
    c = np.asarray(codes, int)[start:]
    return int(np.sum((c[:-1] >= NEAR_TOP) & (c[1:] < BELOW)))


def figures(codes, ideal):
    codes = np.asarray(codes, float)
    if len(codes) < MEASURE_AT + 1:
        raise m.MeasureError(f"only {len(codes)} samples after reset, the overload bench needs {MEASURE_AT + 1}")
    folds = fold_count(codes)
    return {
        "err_pctfs": abs(m.average_error_at_pctfs(codes, ideal, MEASURE_AT)),
        "folded": float(folds > 0),
        "fold_count": float(folds),
        "overload_min_code": float(codes[OVER_AT + 8:BACK_AT].min()),
        "peak_code": float(codes.max()),
    }


def measure(path, vdd):
    time, data = m.read_wrdata(path, SIGNALS)
    release = TCLK0 + RELEASE_EDGE * T
    edges, codes = m.samples_from(time, data["clk"], [data[f"d{k}"] for k in range(6, -1, -1)], vdd, T, release)
    if len(codes) < MEASURE_AT + 1:
        raise m.MeasureError(f"only {len(codes)} samples after reset, the overload bench needs {MEASURE_AT + 1}")
    result = figures(codes, m.ideal_codes(edges, T, input_diff))
    after = time >= release
    excursion, slips = m.ring_turns(time[after], data["c1a"][after], data["c1b"][after], vdd)
    result["cco1_peak_excursion_cycles"], result["cco1_slips"] = excursion, float(slips)
    return result


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"overload: {missing} is not set: this post runs under signoff")
    try:
        result = measure(folder / "overload.txt", vdd)
        result["wall_s"] = analysis_seconds(folder / "run.log")
    except m.MeasureError as error:
        sys.exit(f"overload: {error}")
    for name, value in result.items():
        print(m.format_figure(name, value))


if __name__ == "__main__":
    main()
