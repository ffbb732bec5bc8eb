"""Shared measurements of the oscillator benches: edges, ring phase, code ripple, frequency plan.

Ring phase: every tap edge of a ring is a phase sample. The edge of tap k in direction d sits at a
fixed fraction p(k, d) of the ring's cycle (cycles are counted on tap 0's rising edges); p is
estimated as the circular mean over the record, so unequal stage delays do not show as ripple. The
phase of a ring between its samples is interpolated linearly (30 samples a cycle for 15 stages).
"""
import math
import os
import re

import numpy as np


class MeasureError(Exception):
    """A bench output that is missing, garbled or too short to measure."""


def read_keyed(path, fields, repeat=None):
    """Read a bench's small key file: one 'key value ...' line each, every key of `fields` (a dict
    of key: number of values) once, the keys of `repeat` (the same) once or more. The first value
    of a repeated key is its name, the rest numbers. Returns {key: tuple of floats} with a list of
    (name, floats...) tuples for each repeated key. Raises MeasureError when the file is missing,
    a line is garbled or a key is missing."""
    if not os.path.isfile(path):
        raise MeasureError('missing bench output %s' % path)
    repeat = repeat or {}
    got = {key: [] for key in repeat}
    for n, line in enumerate(open(path), start=1):
        p = line.split()
        if not p:
            continue
        try:
            if p[0] in fields and len(p) == fields[p[0]] + 1 and p[0] not in got:
                got[p[0]] = tuple(float(x) for x in p[1:])
            elif p[0] in repeat and len(p) == repeat[p[0]] + 1:
                got[p[0]].append((p[1],) + tuple(float(x) for x in p[2:]))
            else:
                raise ValueError
        except ValueError:
            raise MeasureError('%s line %d: garbled: %r' % (path, n, line.strip()[:60]))
    missing = [key for key in fields if key not in got] + [key for key in repeat if not got[key]]
    if missing:
        raise MeasureError('%s: no %s line' % (path, ' or '.join(missing)))
    return got


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns (time, {name: values}). Raises MeasureError with the reason when the file is
    missing, has no header, has ragged or non-numeric rows, or lacks a requested vector."""
    if not os.path.isfile(path):
        raise MeasureError('missing bench output %s' % path)
    with open(path) as f:
        header = f.readline().split()
        if len(header) < 2:
            raise MeasureError('%s: no vector names in the first line (wr_vecnames not set?)' % path)
        rows = []
        for n, line in enumerate(f, start=2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError('%s line %d: %d columns, header has %d' % (path, n, len(parts), len(header)))
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise MeasureError('%s line %d: not a number: %r' % (path, n, line.strip()[:60]))
    if len(rows) < 10:
        raise MeasureError('%s: only %d data rows' % (path, len(rows)))
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise MeasureError('%s: time is not monotonic' % path)
    cols = {_norm(h): data[:, i] for i, h in enumerate(header) if i > 0}
    if names:
        for nm in names:
            if _norm(nm) not in cols:
                raise MeasureError('%s: no vector %s (has %s)' % (path, nm, ', '.join(sorted(cols))[:200]))
    return t, cols


def _norm(name):
    """v(xc2.ta0) and xc2.ta0 and V(XC2.TA0) are one name."""
    name = name.strip().lower()
    m = re.fullmatch(r'v\((.*)\)', name)
    return m.group(1) if m else name


def get(cols, name):
    return cols[_norm(name)]


def crossings(t, v, thr, rising=True):
    """Times at which v crosses thr upward (rising) or downward, by linear interpolation."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    a, b = v[:-1], v[1:]
    idx = np.nonzero((a < thr) & (b >= thr))[0] if rising else np.nonzero((a > thr) & (b <= thr))[0]
    frac = (thr - a[idx]) / (b[idx] - a[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def frequency(t, v, thr, t0=None, t1=None, min_cycles=3):
    """Mean frequency from the rising edges inside [t0, t1] (first to last edge)."""
    e = crossings(t, v, thr, True)
    if t0 is not None:
        e = e[e >= t0]
    if t1 is not None:
        e = e[e <= t1]
    if len(e) < min_cycles + 1:
        raise MeasureError('only %d rising edges in the window, need %d' % (len(e), min_cycles + 1))
    return (len(e) - 1) / (e[-1] - e[0])


def ring_phase(t, taps, thr):
    """Phase samples (times, phase in cycles) of one ring from its tap waveforms (tap 0 first)."""
    ref = crossings(t, taps[0], thr, True)
    if len(ref) < 4:
        raise MeasureError('ring has only %d cycles in the record' % len(ref))
    events = []
    for v in taps:
        for rising in (True, False):
            te = crossings(t, v, thr, rising)
            i = np.searchsorted(ref, te, side='right') - 1
            ok = (i >= 0) & (i < len(ref) - 1)
            te, i = te[ok], i[ok]
            if len(te) == 0:
                continue
            frac = (te - ref[i]) / (ref[i + 1] - ref[i])
            ang = np.angle(np.mean(np.exp(2j * np.pi * frac)))
            p = (ang / (2 * np.pi)) % 1.0
            phase = i + p + np.round(frac - p)
            events.append((te, phase))
    ts = np.concatenate([e[0] for e in events])
    ph = np.concatenate([e[1] for e in events])
    order = np.argsort(ts, kind='stable')
    return ts[order], ph[order]


def phase_difference(t, taps_a, taps_b, thr, grid):
    """Phase of ring A minus ring B (cycles) on a time grid inside both records."""
    ta, pa = ring_phase(t, taps_a, thr)
    tb, pb = ring_phase(t, taps_b, thr)
    lo, hi = max(ta[0], tb[0]), min(ta[-1], tb[-1])
    g = grid[(grid >= lo) & (grid <= hi)]
    if len(g) < 10:
        raise MeasureError('the window lies outside the rings\' records')
    return g, np.interp(g, ta, pa) - np.interp(g, tb, pb)


def detrended_pp(t, x, block):
    """Worst peak-to-peak of x after removing a straight line from each whole block of length block."""
    if block <= 0:
        raise MeasureError('block length must be positive')
    n = int(math.floor((t[-1] - t[0]) / block + 1e-9))
    if n < 1:
        raise MeasureError('window of %.3g s is shorter than one block of %.3g s' % (t[-1] - t[0], block))
    worst = 0.0
    for k in range(n):
        m = (t >= t[0] + k * block) & (t <= t[0] + (k + 1) * block)
        if np.count_nonzero(m) < 10:
            raise MeasureError('too few samples in block %d' % k)
        c = np.polyfit(t[m], x[m], 1)
        r = x[m] - np.polyval(c, t[m])
        worst = max(worst, float(r.max() - r.min()))
    return worst


def ratio_distance_pct(r, pmax=6, qmax=6):
    """Relative distance in % of the ratio r from the nearest p/q with 1 <= p <= pmax, 1 <= q <= qmax."""
    if not (r > 0 and math.isfinite(r)):
        raise MeasureError('ratio must be a positive number, got %r' % r)
    return min(abs(r / (p / q) - 1) * 100 for p in range(1, pmax + 1) for q in range(1, qmax + 1))


def multiple_distance_pct(x, step):
    """Relative distance in % of x from the nearest non-zero multiple of step."""
    if not (x > 0 and step > 0 and math.isfinite(x)):
        raise MeasureError('need positive x and step, got %r, %r' % (x, step))
    k = max(1, round(x / step))
    return min(abs(x / (kk * step) - 1) * 100 for kk in (max(1, k - 1), k, k + 1))


def frequency_plan(f1, f2, fclk, fch, n):
    """The frequency-plan distances (DR-4) in %, and their smallest."""
    d = {
        'f1_fch': ratio_distance_pct(f1 / fch),
        'f2_fclk': ratio_distance_pct(f2 / fclk),
        'f2_f1': ratio_distance_pct(f2 / f1),
        'f2_fch': ratio_distance_pct(f2 / fch),
        'f1_fclk': ratio_distance_pct(f1 / fclk),
        'unary_rot': multiple_distance_pct(30 * f2 / fclk, 15),
        'pwm_fch': multiple_distance_pct(2 * n * f1, fch),
    }
    d['min'] = min(d.values())
    return d
