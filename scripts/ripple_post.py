"""Code ripple of cco2's phase difference with cco1 held (DR-3), from the ripple bench's taps.

Reads $SIGNOFF_DIR/ripple_waves.txt (taps TA0..14, TB0..14 and PD0) and ripple_windows.txt
(supply and measurement windows). In each window: the phase difference of the two rings in codes
(32 a cycle), its straight-line trend removed over blocks of BLOCKS PWM periods (one PWM period is
one period of PD0, 1/(2 f1)), and the worst peak-to-peak left. Prints one line per window and
code_ripple_pp, the worst of the windows.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from osc_measure import (MeasureError, crossings, detrended_pp, get,  # noqa: E402
                         phase_difference, read_keyed, read_wrdata)

CODES_PER_CYCLE = 32
BLOCKS = 4           # PWM periods per detrend block


def read_windows(path):
    got = read_keyed(path, {'vdd': 1}, repeat={'window': 3})
    return got['vdd'][0], got['window']


def ripple(t, cols, vdd, t0, t1):
    """(code ripple p-p, PD0 duty, PWM period) in the window [t0, t1]."""
    thr = vdd / 2
    ta = [get(cols, 'ta%d' % k) for k in range(15)]
    tb = [get(cols, 'tb%d' % k) for k in range(15)]
    pd = get(cols, 'pd0')
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 10:
        raise MeasureError('window %.3g..%.3g s holds no samples' % (t0, t1))
    e = crossings(t[m], pd[m], thr, True)
    if len(e) < 3:
        raise MeasureError('PD0 has %d rising edges in the window: cco1 is not running' % len(e))
    nint = (len(e) - 1) // 2 * 2          # even count: XOR edges alternate between two spacings
    tpwm = (e[nint] - e[0]) / nint
    sel = (t >= e[0]) & (t <= e[nint])
    ts, hi = t[sel], pd[sel] > thr
    duty = float(np.sum(np.diff(ts) * hi[:-1]) / (ts[-1] - ts[0]))
    # phase samples from the whole record (cycle counting needs the edges before the window)
    grid = np.linspace(t0, t1, 4000)
    g, dphi = phase_difference(t, ta, tb, thr, grid)
    pp = detrended_pp(g, CODES_PER_CYCLE * dphi, BLOCKS * tpwm)
    return pp, duty, tpwm


def main(d):
    vdd, wins = read_windows(os.path.join(d, 'ripple_windows.txt'))
    names = ['pd0'] + ['ta%d' % k for k in range(15)] + ['tb%d' % k for k in range(15)]
    t, cols = read_wrdata(os.path.join(d, 'ripple_waves.txt'), names)
    worst = 0.0
    for name, t0, t1 in wins:
        pp, duty, tpwm = ripple(t, cols, vdd, t0, t1)
        print('ripple_%s_pp = %.4f' % (name, pp))
        print('pd_duty_%s = %.4f' % (name, duty))
        print('pwm_period_%s_ns = %.2f' % (name, tpwm * 1e9))
        worst = max(worst, pp)
    print('code_ripple_pp = %.4f' % worst)


if __name__ == '__main__':
    try:
        main(os.environ.get('SIGNOFF_DIR') or (sys.argv[1] if len(sys.argv) > 1 else '.'))
    except MeasureError as e:
        print('ripple_post: error: %s' % e, file=sys.stderr)
        sys.exit(1)
