"""Figures of the epd bench (benches/epd.sp): the extended-phase detector against the rings' phase.

The deck writes epd.txt (clk, rst_n, DOUT6..0, ta0, tb0 and the bench's controls) and
epd_clocks.txt (every flop clock net of the detector), both with a header of vector names.

Phase: each ring's cycle count from its tap-0 edges, half a cycle an edge, linear between edges,
zero at its first edge after the release; phase = count(A) - count(B) in cycles (A ahead: up).
Phase-implied code: 64 + 32 * phase (mid-scale at release, 32 codes a cycle), floored and clamped
to 0..127 as the detector clamps. The code sampled at rising edge n (about 1.5 ns after it, by
sclk) is on DOUT after edge n + 1: it is read half a period after edge n + 1 and compared with
the phase-implied code at edge n + 1.5 ns.

  slips         samples more than 8 codes from the phase-implied code (the row: 0)
  late_clocks   samples 2 to 8 codes from it: a count or a lead that is served late, or a phase
                line caught in its change (one code off is a boundary sample and is not counted)
  min_pulse_<net>_ns   the narrowest high or low pulse on each clock net (DR-15), edges at VDD/2,
                counted only where both edges fall inside a case (out of reset); a note line
                says where it is
  df_max_mhz    the largest frequency difference of the rings in case 1, over 100 ns windows
  dither_pp_codes   the phase's peak-to-peak excursion in case 4, in codes (about 4 at tt)
  wall_s        ngspice's analysis time (the deck runs `rusage time`)
It writes epd_samples.csv (case, sample, edge time, code, phase-implied code) for
scripts/compare_runs.py.
"""

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

T = 62.5e-9                 # clock period
SAMPLE_DELAY = 1.5e-9       # sampling instant after the rising CLK edge (sclk, rtl/dsm_logic.sv);
                            # 0.3 ns moves the phase by 0.1 code at 11 MHz of difference
CODES_PER_CYCLE = 32
MID = 64
CODE_MAX = 127
LATE_FROM = 2               # a sample this many codes off or more is late ...
SLIP_OVER = 8               # ... and more than this many is a slip
DF_WINDOW = 100e-9
# The deck's cases, in the order of their reset releases.
CASES = ["continuous", "gated", "reversal", "dither", "sweep"]
SIGNALS = ["clk", "rst_n", "dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0", "ta0", "tb0"]


class MeasureError(ValueError):
    """A record that can't be measured: missing, garbled or too short."""


def read_table(path):
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale: {name: values}, time first."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: no header of vector names (first word {names[0]!r}, not 'time')")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, k] for k, name in enumerate(names)}


def crossings(time, wave, threshold):
    """(times, rising) of every crossing of threshold, linearly interpolated; rising is True upwards."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    above = wave >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), above[index + 1]


def case_spans(time, rst_n, clk, vdd):
    """(release edge, end) of each case: the first rising CLK edge after RST_N rises, to RST_N's fall."""
    rst_t, rst_up = crossings(time, rst_n, vdd / 2)
    clk_t, clk_up = crossings(time, clk, vdd / 2)
    rising_clk = clk_t[clk_up]
    spans = []
    for k in np.nonzero(rst_up)[0]:
        after = rising_clk[rising_clk > rst_t[k]]
        if after.size == 0:
            continue
        falls = rst_t[(~rst_up) & (rst_t > rst_t[k])]
        spans.append((float(after[0]), float(falls[0]) if falls.size else float(time[-1])))
    return spans


def cycle_count(edges, t):
    """A ring's cycle count at times t from its tap edges: zero at the first, half a cycle an edge,
    linear between edges; 0 before the first. Fails past the last edge by more than its interval."""
    edges, t = np.asarray(edges, float), np.asarray(t, float)
    if edges.size < 2:
        raise MeasureError(f"{edges.size} ring edges in a case: the ring does not run")
    if np.any(t > edges[-1] + (edges[-1] - edges[-2])):
        raise MeasureError("a sample lies past the ring's last edge: the record ends early or the ring stopped")
    halves = np.interp(t, edges, np.arange(edges.size, dtype=float), left=0.0)
    last = t > edges[-1]
    halves[last] = edges.size - 1 + (t[last] - edges[-1]) / (edges[-1] - edges[-2])
    return halves / 2


def implied_codes(phase):
    """The code the phase stands for: 64 + 32 * phase, floored, clamped to 0..127."""
    return np.clip(np.floor(MID + CODES_PER_CYCLE * np.asarray(phase, float)), 0, CODE_MAX).astype(int)


def classify(codes, implied):
    """(slips, late_clocks, worst offset) of sampled codes against the phase-implied codes."""
    codes, implied = np.asarray(codes, int), np.asarray(implied, int)
    if codes.shape != implied.shape:
        raise MeasureError(f"{codes.size} codes against {implied.size} phase-implied codes")
    off = np.abs(codes - implied)
    slips = int(np.sum(off > SLIP_OVER))
    late = int(np.sum((off >= LATE_FROM) & (off <= SLIP_OVER)))
    return slips, late, int(off.max()) if off.size else 0


def narrowest_pulse(time, wave, vdd, spans):
    """(width s, start time s, high?) of the narrowest high or low pulse whose two edges fall inside
    one span; None if there is none."""
    t, up = crossings(time, wave, vdd / 2)
    best = None
    for start, end in spans:
        inside = (t >= start) & (t < end)
        ti, ui = t[inside], up[inside]
        if ti.size < 2:
            continue
        k = int(np.argmin(np.diff(ti)))
        if best is None or ti[k + 1] - ti[k] < best[0]:
            best = (float(ti[k + 1] - ti[k]), float(ti[k]), bool(ui[k]))
    return best


def min_pulse(time, wave, vdd, spans):
    """Width (s) of the narrowest high or low pulse inside the spans; None if there is none."""
    found = narrowest_pulse(time, wave, vdd, spans)
    return found[0] if found else None


def read_codes(time, data, edges, vdd):
    """Codes on DOUT half a period after each of edges."""
    probe = np.asarray(edges, float) + T / 2
    if probe.size and probe[-1] > time[-1]:
        raise MeasureError("the record ends less than half a period after the last edge")
    codes = np.zeros(probe.size, dtype=int)
    for bit in ("dout6", "dout5", "dout4", "dout3", "dout2", "dout1", "dout0"):
        codes = 2 * codes + (np.interp(probe, time, data[bit]) > vdd / 2)
    return codes


def measure_case(time, data, vdd, span):
    """Samples of one case: (edge times, codes, phases at the sampling instants, ring edges A and B)."""
    start, end = span
    clk_t, clk_up = crossings(time, data["clk"], vdd / 2)
    edges = clk_t[clk_up & (clk_t >= start - 1e-12) & (clk_t < end)]
    # sample n is read after edge n + 1, which must come half a period before the case's reset
    edges = edges[:-1][edges[1:] + T / 2 < end]
    if edges.size < 2:
        raise MeasureError(f"the case from {start * 1e9:.1f} ns has {edges.size} samples")
    codes = read_codes(time, data, edges + T, vdd)
    ta, _ = crossings(time, data["ta0"], vdd / 2)
    tb, _ = crossings(time, data["tb0"], vdd / 2)
    ta, tb = ta[(ta >= start) & (ta < end)], tb[(tb >= start) & (tb < end)]
    instants = edges + SAMPLE_DELAY
    phase = cycle_count(ta, instants) - cycle_count(tb, instants)
    return edges, codes, phase, ta, tb


def max_df_mhz(ta, tb, start, end):
    """Largest |f_A - f_B| (MHz) over DF_WINDOW windows stepped by a tenth of it."""
    grid = np.arange(max(ta[0], tb[0]), min(ta[-1], tb[-1], end) - DF_WINDOW, DF_WINDOW / 10)
    if grid.size == 0:
        raise MeasureError("the case is too short for a frequency difference")
    phase = lambda t: cycle_count(ta, t) - cycle_count(tb, t)
    return float(np.max(np.abs(phase(grid + DF_WINDOW) - phase(grid)))) / DF_WINDOW / 1e6


def net_label(name):
    """min_pulse_<label>_ns: the net's name without its instance path or v( )."""
    name = re.sub(r"^v\((.*)\)$", r"\1", name)
    return name.split(".")[-1]


def measure(folder, vdd):
    data = read_table(Path(folder) / "epd.txt")
    missing = [name for name in SIGNALS if name not in data]
    if missing:
        raise MeasureError(f"epd.txt lacks {', '.join(missing)}")
    time = data["time"]
    spans = case_spans(time, data["rst_n"], data["clk"], vdd)
    if len(spans) != len(CASES):
        raise MeasureError(f"{len(spans)} reset releases in the record, the bench has {len(CASES)} cases")
    figures, rows = {}, []
    total_slips = total_late = worst = samples = 0
    for name, span in zip(CASES, spans):
        edges, codes, phase, ta, tb = measure_case(time, data, vdd, span)
        implied = implied_codes(phase)
        slips, late, off = classify(codes, implied)
        figures[f"slips_{name}"] = slips
        figures[f"late_clocks_{name}"] = late
        total_slips, total_late, worst = total_slips + slips, total_late + late, max(worst, off)
        samples += codes.size
        if name == "continuous":
            figures["df_max_mhz"] = max_df_mhz(ta, tb, *span)
        if name == "dither":
            figures["dither_pp_codes"] = float(np.ptp(phase)) * CODES_PER_CYCLE
        for n, (edge, code, ph, imp) in enumerate(zip(edges, codes, phase, implied)):
            rows.append((name, n, edge, int(code), MID + CODES_PER_CYCLE * ph, int(imp)))
    figures.update(samples=samples, slips=total_slips, late_clocks=total_late, worst_off_codes=worst)
    clocks = read_table(Path(folder) / "epd_clocks.txt")
    nets = [name for name in clocks if name != "time"]
    if not nets:
        raise MeasureError("epd_clocks.txt names no clock net")
    notes = []
    for net in nets:
        found = narrowest_pulse(clocks["time"], clocks[net], vdd, spans)
        if found is None:
            raise MeasureError(f"clock net {net} has no whole pulse inside the cases: it never toggles")
        width, at, high = found
        figures[f"min_pulse_{net_label(net)}_ns"] = width * 1e9
        case = next(name for name, (start, end) in zip(CASES, spans) if start <= at < end)
        notes.append(f"note: narrowest pulse on {net}: {'high' if high else 'low'} from {at * 1e9:.2f} ns, case {case}")
    figures["notes"] = notes
    return figures, rows


def write_samples(path, rows):
    with open(path, "w", newline="") as handle:
        out = csv.writer(handle)
        out.writerow(["case", "sample", "edge_s", "code", "phase_code", "implied"])
        for name, n, edge, code, ph, imp in rows:
            out.writerow([name, n, f"{edge:.6e}", code, f"{ph:.4f}", imp])


def analysis_seconds(log):
    """ngspice's own analysis time, from the deck's log (the deck runs `rusage time`)."""
    try:
        found = re.findall(r"Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"))
    except OSError as error:
        raise MeasureError(f"can't read {log}: {error.strerror}") from None
    if not found:
        raise MeasureError(f"{log} has no analysis time")
    return float(found[-1])


def format_figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no value")
    return f"{name} = {value:.6g}"


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"epd: {missing} is not set: this post runs under signoff")
    try:
        figures, rows = measure(folder, vdd)
        notes = figures.pop("notes")
        figures["wall_s"] = analysis_seconds(folder / "run.log")
        write_samples(folder / "epd_samples.csv", rows)
        lines = [format_figure(name, float(value)) for name, value in figures.items()] + notes
    except MeasureError as error:
        sys.exit(f"epd: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
