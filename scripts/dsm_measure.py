"""Measurements of the whole modulator's output: codes at the clock, averages, ramp and step errors.

Definitions (the architecture's "Benches and rows"):
  full scale FS = 636.4 mV differential = 63.5 codes, so 1% FS = 0.635 code;
  ideal code of an input x (in FS) = 63.5 + 63.5 x;
  the code sampled at rising CLK edge n is presented on DOUT after edge n + 1 (DOUT holds it from
  1.3 to 1.6 ns after the falling edge before edge n + 1 until as long after the falling edge
  that follows, so the read half a period after edge n + 1, at that falling edge, sees it);
  that code stands for the input averaged over the integration half-period that follows edge n
  (CLK high; the guard holds the integrators while CLK is low), which is the design's fixed latency.
"""

import math

import numpy as np

FS_V = 0.6364          # full scale, differential volts
FS_CODES = 63.5        # codes per full scale
MID = 63.5             # mid-scale code
PCT_FS_CODES = FS_CODES / 100.0   # one % FS in codes (0.635)
AVG = 8                # clocks per average: one chop period


class MeasureError(ValueError):
    """A record that can't be measured: missing, garbled or too short."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file: for each vector a (time, value) column pair, in the order written.

    Returns (time, {name: values}). Fails on a missing file, a row of other width, text that is not
    a number, or too few rows.
    """
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    width = 2 * len(names)
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width} for {', '.join(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, too few to measure")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise MeasureError(f"{path}: time does not increase")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def rising_edges(time, wave, threshold):
    """Times at which wave crosses threshold upwards, linearly interpolated."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    below = wave < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    if index.size == 0:
        raise MeasureError("the clock never rises through its threshold")
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def codes_after_edges(time, bits, edges, period, threshold):
    """The code on DOUT half a period after each edge: bits is a list of waves, most significant first."""
    probe = np.asarray(edges, float) + period / 2
    if probe[-1] > time[-1]:
        raise MeasureError("the record ends less than half a period after the last edge")
    codes = np.zeros(len(probe), dtype=int)
    for bit in bits:
        codes = 2 * codes + (np.interp(probe, time, bit) > threshold)
    return codes


def samples(time, clk, bits, vdd, period):
    """Edge times t_n and the code sampled at each edge n, for every edge whose code was presented."""
    edges = rising_edges(time, clk, vdd / 2)
    if len(edges) < 2:
        raise MeasureError("fewer than two clock edges")
    step = np.diff(edges)
    if np.any(np.abs(step - period) > 0.05 * period):
        raise MeasureError(f"clock edges {step.min():.3g} to {step.max():.3g} s apart, not the period {period:.3g} s")
    codes = codes_after_edges(time, bits, edges[1:], period, vdd / 2)
    return edges[:-1], codes


def samples_from(time, clk, bits, vdd, period, release):
    """As samples, from the edge at the reset release (time `release`) on: sample 0 is that edge's."""
    edges, codes = samples(time, clk, bits, vdd, period)
    first = int(np.argmin(np.abs(edges - release)))
    if abs(edges[first] - release) > period / 4:
        raise MeasureError("no clock edge at the reset release")
    return edges[first:], codes[first:]


def ideal_codes(edges, period, vin_diff):
    """The ideal code of each sample: the input (a function of time, volts) averaged over CLK high after the edge."""
    codes = []
    for start in edges:
        grid = np.linspace(start, start + period / 2, 33)
        codes.append(MID + FS_CODES * float(np.mean(vin_diff(grid))) / FS_V)
    return np.array(codes)


def moving_average(values, length=AVG):
    """Averages of every run of `length` consecutive values; element i averages values[i : i + length]."""
    values = np.asarray(values, float)
    if len(values) < length:
        raise MeasureError(f"{len(values)} samples, fewer than one {length}-sample average")
    return np.convolve(values, np.ones(length) / length, mode="valid")


def worst_average_error_pctfs(codes, ideal):
    """Worst |8-sample average of codes - 8-sample average of ideal| over every window, in % FS."""
    codes, ideal = np.asarray(codes, float), np.asarray(ideal, float)
    if codes.shape != ideal.shape:
        raise MeasureError(f"{codes.size} codes against {ideal.size} ideal values")
    error = np.abs(moving_average(codes) - moving_average(ideal))
    return float(error.max()) / PCT_FS_CODES


def average_error_at_pctfs(codes, ideal, clock):
    """Error of the 8-sample average ending at sample `clock` (samples clock-7 .. clock), in % FS, signed."""
    if clock < AVG - 1 or clock >= len(codes):
        raise MeasureError(f"no 8-sample average ends at sample {clock} of {len(codes)}")
    window = slice(clock - AVG + 1, clock + 1)
    return float(np.mean(codes[window]) - np.mean(ideal[window])) / PCT_FS_CODES


def settle_clock(codes, ideal, start, limit_pctfs):
    """First count k (clocks after sample `start`) from which every 8-sample average ending at start + k,
    start + k + 1, ... to the end of the record lies within limit_pctfs of the ideal. None if never."""
    codes, ideal = np.asarray(codes, float), np.asarray(ideal, float)
    settled = None
    for end in range(len(codes) - 1, start + AVG - 2, -1):
        if abs(average_error_at_pctfs(codes, ideal, end)) > limit_pctfs:
            break
        settled = end - start
    return settled


def spike_count(codes, limit=8):
    """Samples more than `limit` codes from the mean of the 8-sample window centred on them (DR-10)."""
    codes = np.asarray(codes, float)
    means = moving_average(codes)
    centre = codes[AVG // 2: AVG // 2 + len(means)]
    return int(np.sum(np.abs(centre - means) > limit))


def mean_power_mw(time, vdd, i_vdd, vref, i_vref, ibias, start, stop):
    """VDD·I(VDD) + VREF·I(VREF) + VDD·IBIAS averaged over [start, stop], in mW; currents drawn are positive."""
    time = np.asarray(time, float)
    if start >= stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"power window {start:.3g} to {stop:.3g} s lies outside the record")
    grid = np.linspace(start, stop, 20001)
    supply = np.interp(grid, time, vdd * np.asarray(i_vdd, float)) + np.interp(grid, time, vref * np.asarray(i_vref, float))
    return (float(np.mean(supply)) + vdd * ibias) * 1e3


def format_figure(name, value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise MeasureError(f"{name} has no value")
    return f"{name} = {value:.6g}"


def ring_turns(time, tap_a, tap_b, vdd, hysteresis=0.02):
    """cco1's phase difference from its rings' tap-0 edges, and its slips counted as turns (DR-33).

    Each ring's phase in cycles runs up by one at each rising edge of its tap 0 and is interpolated
    linearly in between; d = phase A - phase B, taken where both rings have edges. The XOR detector
    is monotonic in d over a half cycle between two folds (multiples of 0.5 cycle); the range is the
    half cycle that holds d at the record's start, its middle 0.25 cycle inside it. Returns the
    peak excursion of d from that middle, in cycles (0.25 reaches a fold), and the count of fold
    crossings: a slip each time d passes a fold by more than `hysteresis` cycle into a half cycle
    other than the one it was last counted in (a wobble within the hysteresis about a fold counts
    nothing; a crossing counts once however long d stays past it).
    """
    time = np.asarray(time, float)
    edges_a = rising_edges(time, tap_a, vdd / 2)
    edges_b = rising_edges(time, tap_b, vdd / 2)
    if len(edges_a) < 2 or len(edges_b) < 2:
        raise MeasureError("a ring of cco1 has fewer than two rising edges on tap 0")
    start, stop = max(edges_a[0], edges_b[0]), min(edges_a[-1], edges_b[-1])
    if stop <= start:
        raise MeasureError("cco1's rings have no common span of edges")
    step = min(np.min(np.diff(edges_a)), np.min(np.diff(edges_b))) / 16
    grid = np.arange(start, stop, step)
    diff = (np.interp(grid, edges_a, np.arange(len(edges_a)))
            - np.interp(grid, edges_b, np.arange(len(edges_b))))
    diff -= np.round(diff[0] - 0.25)          # d at the start within (-0.25, 0.75]: keeps the turns
    band = int(np.floor(2 * diff[0]))         # the half cycle [band/2, band/2 + 0.5] that holds it
    middle = band / 2 + 0.25
    slips = 0
    for value in diff:
        low, high = band / 2 - hysteresis, band / 2 + 0.5 + hysteresis
        if value < low or value > high:
            new = int(np.floor(2 * value))
            slips += abs(new - band)
            band = new
    return float(np.max(np.abs(diff - middle))), slips
