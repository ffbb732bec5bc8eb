"""The loop's two gains as the rings see them with the guard and the chopper running (guard_gain).

The guard_gain deck (benches/guard_gain.sp) holds the DAC at codes 61 and 66 with zero input and
writes, for each code, the tap-0 waveforms of both rings of cco1 (c1ta, c1tb) and of cco2 (TA0, TB0)
to guard_gain_61.txt and guard_gain_66.txt in $SIGNOFF_DIR. Each ring's phase (cycles) is counted
from its tap's rising edges and interpolated between them; the rings' frequency difference is the
change of their phase difference over the window T_START to T_STOP, six whole chop periods, so the
chopper's and the guard's ripple cancel:
    df = [(phiA - phiB)(T_STOP) - (phiA - phiB)(T_START)] / (T_STOP - T_START)
Per code of error (the error grows by 5 codes as the code falls from 66 to 61):
    gain = (df(61) - df(66)) / 5,    offset (codes) = -(df(61) + df(66)) / 2 / gain
The static gain is what an instant input node would give while CLK is high (half of each period),
with the path's bound as the loop model has it (I = Ib tanh(gm v / Ib), v = a_vx (63.5 - code)/63.5):
    static = 0.5 * K * Ib * [tanh(gm v(61) / Ib) - tanh(gm v(66) / Ib)] / 5
and its small-signal value 0.5 * gm * K * a_vx / 63.5 (gm in uA/V, Ib in uA, K in MHz/uA, a_vx in V
per full scale), with gm, Ib, K and a_vx from the loop model's table of the corner ($SIGNOFF_CORNER):
gm1, i1b and k1 for the O1 path into cco1, gm2, i2b and k2 for the O2 path into cco2. At codes 61
and 66 the O1 path's limiter is part way into its bound (tanh(x)/x about 0.87 at tt), so the share
that tells what the guard and the rings' input nodes pass is gain / static (the design review asks
at least 0.9 of it, DR-28); gain / small-signal is printed too.

The rings' input nodes (O1P - O1N, O2P - O2N) are written too. Folded over the CLK period and
averaged over the window, the difference between the two codes' node voltages (which cancels
offsets and the common mode) rises while CLK is high and relaxes while the guard is shut; the
relaxation's time constant (a log-linear fit from GUARD_FIT_SKIP after the guard shuts to its end)
is the node's lag, tau1 for cco1 and tau2 for cco2, as the loop model takes it (--tau1, --tau2).
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import dsm_measure as measure  # noqa: E402
import thinring_model as tm  # noqa: E402

T_CLK = 62.5e-9
T_REL = 20e-9 + 16 * T_CLK            # reset released at a rising CLK edge (the deck's trel)
T_START = T_REL + 8 * T_CLK           # 1.52 us
T_STOP = T_START + 48 * T_CLK         # six chop periods later: the deck's tstop
CODES = (61, 66)
NAMES = ("c1ta", "c1tb", "TA0", "TB0", "O1P", "O1N", "O2P", "O2N")
GUARD_FIT_SKIP = 3e-9             # the demodulator's switching at the guard's start settles first
FOLD_BINS = 125                   # 0.5 ns bins of the CLK period


class PostError(Exception):
    pass


def phase_at(edges, t):
    """Cycles of a ring at time t, counted from its first rising edge and interpolated linearly
    between the edges that bracket t; up to 1.5 cycles before the first or after the last edge,
    extrapolated at the rate of the nearest whole cycle (the deck ends at the window's end, and
    cco1's first edge may fall after the window's start)."""
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise PostError("fewer than two rising edges: no cycle to count")
    k = int(np.searchsorted(edges, t, side="right")) - 1
    k = min(max(k, 0), len(edges) - 2)
    phase = k + (t - edges[k]) / (edges[k + 1] - edges[k])
    if not -1.5 <= phase <= len(edges) + 0.5:
        raise PostError(f"{t * 1e6:.3f} us is more than 1.5 cycles from the ring's edges")
    return phase


def freq_difference(time, wave_a, wave_b, t_start=T_START, t_stop=T_STOP):
    """fA - fB (Hz) over the window, from the rising edges of the two rings' taps."""
    out = []
    for wave in (wave_a, wave_b):
        wave = np.asarray(wave, float)
        threshold = 0.5 * (np.max(wave) + np.min(wave))
        if not np.max(wave) - np.min(wave) > 0.5:
            raise PostError("a ring's tap does not swing (the ring stands still)")
        try:
            edges = measure.rising_edges(time, wave, threshold)
        except measure.MeasureError:
            raise PostError("a ring's tap never rises") from None
        out.append(phase_at(edges, t_stop) - phase_at(edges, t_start))
    return (out[0] - out[1]) / (t_stop - t_start)


def ring_frequency(time, wave, t_start=T_START, t_stop=T_STOP):
    wave = np.asarray(wave, float)
    edges = measure.rising_edges(time, wave, 0.5 * (np.max(wave) + np.min(wave)))
    return (phase_at(edges, t_stop) - phase_at(edges, t_start)) / (t_stop - t_start)


def folded(time, wave, t_start=T_START, t_stop=T_STOP, period=T_CLK, bins=FOLD_BINS):
    """The wave averaged over the window folded on the CLK period: (phase times, mean values), the
    phase counted from the CLK's rising edge (T_REL + k T_CLK), where the guard opens."""
    grid = t_start + (np.arange(int(round((t_stop - t_start) / period * bins))) + 0.5) * period / bins
    values = np.interp(grid, time, wave)
    phase = (grid - T_REL) % period
    index = np.minimum((phase / period * bins).astype(int), bins - 1)
    sums = np.bincount(index, weights=values, minlength=bins)
    counts = np.bincount(index, minlength=bins)
    if np.any(counts == 0):
        raise PostError("the window does not cover every part of the CLK period")
    return (np.arange(bins) + 0.5) * period / bins, sums / counts


def relaxation_tau(phase, dv, period=T_CLK, skip=GUARD_FIT_SKIP):
    """Time constant of dv's decay while the guard is shut (the second half of the period)."""
    shut = (phase >= period / 2 + skip) & (phase <= period - 0.5e-9)
    y = np.asarray(dv)[shut]
    if y.size < 5 or np.any(y == 0) or not (np.all(y > 0) or np.all(y < 0)):
        raise PostError("the node difference changes sign while the guard is shut: no decay to fit")
    slope = np.polyfit(np.asarray(phase)[shut], np.log(np.abs(y)), 1)[0]
    if not slope < 0:
        raise PostError("the node difference does not decay while the guard is shut")
    return -1.0 / slope


def gains(df_61, df_66):
    """(gain per code of error, offset in codes) from the frequency differences at codes 61 and 66."""
    gain = (df_61 - df_66) / 5.0
    if not gain > 0:
        raise PostError(f"gain {gain:.4g} Hz a code is not positive: the path drives the wrong way or not at all")
    return gain, -(df_61 + df_66) / 2.0 / gain


def static_khz_per_code(gm_ua_per_v, k_mhz_per_ua, a_vx):
    """What an instant input node passes while CLK is high, kHz per code of error."""
    for v in (gm_ua_per_v, k_mhz_per_ua, a_vx):
        if not (math.isfinite(v) and v > 0):
            raise PostError(f"static gain from a non-positive block number {v!r}")
    return 0.5 * gm_ua_per_v * k_mhz_per_ua * 1e3 * a_vx / measure.FS_CODES


def static_secant_khz_per_code(gm_ua_per_v, ibound_ua, k_mhz_per_ua, a_vx, codes=CODES):
    """The same through the path's bound (tanh), as a secant over the two codes, kHz per code."""
    for v in (gm_ua_per_v, ibound_ua, k_mhz_per_ua, a_vx):
        if not (math.isfinite(v) and v > 0):
            raise PostError(f"static gain from a non-positive block number {v!r}")
    lo, hi = codes
    i = [ibound_ua * math.tanh(gm_ua_per_v * a_vx * (measure.MID - c) / measure.FS_CODES / ibound_ua) for c in (lo, hi)]
    return 0.5 * k_mhz_per_ua * 1e3 * (i[0] - i[1]) / (hi - lo)


def figures(records, corner):
    """records: {code: (time, {name: wave})}. Returns the printed figures."""
    if corner not in tm.CORNERS:
        raise PostError(f"no block numbers for corner {corner!r} in the loop model's table")
    b = tm.CORNERS[corner]
    df1, df2, f1, f2 = {}, {}, {}, {}
    for code in CODES:
        if code not in records:
            raise PostError(f"no record for code {code}")
        time, w = records[code]
        if time[0] > T_START or time[-1] < T_STOP:
            raise PostError(f"code {code}: the record covers {time[0] * 1e6:.2f} to {time[-1] * 1e6:.2f} us, "
                            f"not the window {T_START * 1e6:.2f} to {T_STOP * 1e6:.2f} us")
        df1[code] = freq_difference(time, w["c1ta"], w["c1tb"])
        df2[code] = freq_difference(time, w["TA0"], w["TB0"])
        f1[code] = 0.5 * (ring_frequency(time, w["c1ta"]) + ring_frequency(time, w["c1tb"]))
        f2[code] = 0.5 * (ring_frequency(time, w["TA0"]) + ring_frequency(time, w["TB0"]))
    taus = []
    for pos, neg in (("O1P", "O1N"), ("O2P", "O2N")):
        curves = {}
        for code in CODES:
            time, w = records[code]
            phase, curves[code] = folded(time, np.asarray(w[pos]) - np.asarray(w[neg]))
        taus.append(relaxation_tau(phase, curves[61] - curves[66]))
    g1, off1 = gains(df1[61], df1[66])
    g2, off2 = gains(df2[61], df2[66])
    s1 = static_secant_khz_per_code(b["gm1"], b["i1b"], b["k1"], b["a_vx"])
    s2 = static_secant_khz_per_code(b["gm2"], b["i2b"], b["k2"], b["a_vx"])
    l1 = static_khz_per_code(b["gm1"], b["k1"], b["a_vx"])
    l2 = static_khz_per_code(b["gm2"], b["k2"], b["a_vx"])
    return {
        "cco1_df_61_khz": df1[61] / 1e3, "cco1_df_66_khz": df1[66] / 1e3,
        "cco2_df_61_khz": df2[61] / 1e3, "cco2_df_66_khz": df2[66] / 1e3,
        "f1_mhz": (f1[61] + f1[66]) / 2e6, "f2_mhz": (f2[61] + f2[66]) / 2e6,
        "o1_khz_per_code": g1 / 1e3, "o2_khz_per_code": g2 / 1e3,
        "o1_static_khz_per_code": s1, "o2_static_khz_per_code": s2,
        "o1_small_signal_khz_per_code": l1, "o2_small_signal_khz_per_code": l2,
        "o1_share": g1 / 1e3 / s1, "o2_share": g2 / 1e3 / s2,
        "o1_share_small_signal": g1 / 1e3 / l1, "o2_share_small_signal": g2 / 1e3 / l2,
        "cco1_offset_codes": off1,
        "tau1_ns": taus[0] * 1e9, "tau2_ns": taus[1] * 1e9,
    }


def main():
    try:
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"guard_gain: {missing} is not set: this post runs under signoff")
    try:
        records = {}
        for code in CODES:
            path = Path(folder) / f"guard_gain_{code}.txt"
            try:
                records[code] = measure.read_wrdata(path, NAMES)
            except measure.MeasureError as error:
                raise PostError(str(error)) from None
        result = figures(records, corner)
    except PostError as error:
        sys.exit(f"guard_gain: {error}")
    print(f"# guard_gain at {corner}: rings' frequency differences over {T_START * 1e6:.2f} to {T_STOP * 1e6:.2f} us "
          "(six chop periods), per code of error; static: what instant input nodes would pass while CLK is high, "
          "through each path's bound (tanh), from the loop model's table")
    for name, value in result.items():
        print(measure.format_figure(name, value))


if __name__ == "__main__":
    main()
