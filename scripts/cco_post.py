"""cco bench: ring frequencies, their mismatch, ring A's gain per uA and its tap spacing (DR-16).

Reads $SIGNOFF_DIR/cco_waves.txt (TA0..TA14 of ring A) and cco_window.txt (supply,
the quiet window, and the window after a current step into ring A with the step's size).

- gain_mhz_ua: (ring A's frequency in the step window - its frequency in the quiet window) / step
  current, in MHz per uA; each frequency over the whole cycles (rising TA0 edges) in its window.
  (The deck itself prints fa_mhz, fb_mhz and mismatch_pct.)
- Tap spacing: in the last whole cycle of ring A in each window, the quiet one and the one after
  the step (TA0 rising to TA0 rising), the 30 tap edges (each tap rises once and falls once) in time
  order; the 30 intervals between successive edges (the last one up to the next TA0 rising edge)
  are printed in phase order, and tap_ratio_min / tap_ratio_max are the smallest and largest of
  them over T/30 (1 for even taps) in either window (tap_ratio_*_quiet and _step each alone).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from osc_measure import MeasureError, crossings, frequency, get, read_keyed, read_wrdata  # noqa: E402

N_STAGES = 15


def read_window(path):
    """Supply, quiet window (t0, t1) and step window (t2, t3, di) from cco_window.txt."""
    got = read_keyed(path, {'vdd': 1, 'window': 2, 'step': 3})
    vdd, win, step = got['vdd'][0], got['window'], got['step']
    if not (vdd > 0 and win[1] > win[0] and step[1] > step[0] and step[2] != 0):
        raise MeasureError('%s: implausible values vdd %g, window %s, step %s' % (path, vdd, win, step))
    return vdd, win, step


def tap_intervals(t, taps, thr, t0, t1):
    """Intervals (s, phase order from TA0 rising) of the last whole cycle of a ring in [t0, t1].

    taps: the n tap waveforms, tap 0 first. Returns (intervals, names, period) where names[i] is the
    edge that starts interval i ('TA3r', 'TA4f', ...). Raises MeasureError unless every tap rises
    exactly once and falls exactly once in that cycle."""
    ref = crossings(t, taps[0], thr, True)
    ref = ref[(ref >= t0) & (ref <= t1)]
    if len(ref) < 2:
        raise MeasureError('ring A has no whole cycle in the window %.3g to %.3g s' % (t0, t1))
    c0, c1 = ref[-2], ref[-1]
    edges = []
    for k, v in enumerate(taps):
        for rising in (True, False):
            e = crossings(t, v, thr, rising)
            e = e[(e >= c0) & (e < c1)]
            if len(e) != 1:
                raise MeasureError('tap %d has %d %s edges in the cycle %.4g to %.4g s, expected 1'
                                   % (k, len(e), 'rising' if rising else 'falling', c0, c1))
            edges.append((e[0], 'TA%d%s' % (k, 'r' if rising else 'f')))
    edges.sort()
    times = np.array([e[0] for e in edges] + [c1])
    return np.diff(times), [e[1] for e in edges], c1 - c0


def tap_ratios(intervals, period):
    """Smallest and largest interval over period / number of intervals."""
    unit = period / len(intervals)
    return float(np.min(intervals) / unit), float(np.max(intervals) / unit)


def main(d):
    vdd, (t0, t1), (t2, t3, di) = read_window(os.path.join(d, 'cco_window.txt'))
    names = ['ta%d' % k for k in range(N_STAGES)]
    t, cols = read_wrdata(os.path.join(d, 'cco_waves.txt'), names)
    thr = vdd / 2
    fa = frequency(t, get(cols, 'ta0'), thr, t0, t1, min_cycles=3)
    fa2 = frequency(t, get(cols, 'ta0'), thr, t2, t3, min_cycles=2)
    taps = [get(cols, 'ta%d' % k) for k in range(N_STAGES)]
    print('gain_mhz_ua = %.4f' % ((fa2 - fa) / 1e6 / (di * 1e6)))
    ratios = []
    for label, (w0, w1) in (('quiet', (t0, t1)), ('step', (t2, t3))):
        iv, order, period = tap_intervals(t, taps, thr, w0, w1)
        ratios.append(tap_ratios(iv, period))
        print('ring A tap intervals in the %s window in ns, phase order, T/30 is %.3f ns: %s'
              % (label, period / 30 * 1e9, ' '.join('%s %.3f' % (n, x * 1e9) for n, x in zip(order, iv))))
        print('tap_ratio_min_%s = %.4f' % (label, ratios[-1][0]))
        print('tap_ratio_max_%s = %.4f' % (label, ratios[-1][1]))
    print('tap_ratio_min = %.4f' % min(r[0] for r in ratios))
    print('tap_ratio_max = %.4f' % max(r[1] for r in ratios))


if __name__ == '__main__':
    try:
        main(os.environ.get('SIGNOFF_DIR') or (sys.argv[1] if len(sys.argv) > 1 else '.'))
    except MeasureError as e:
        print('cco_post: error: %s' % e, file=sys.stderr)
        sys.exit(1)
