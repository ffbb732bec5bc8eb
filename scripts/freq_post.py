"""Frequency plan (DR-4): f1, f2 and the distances of their ratios from low-order fractions.

Reads $SIGNOFF_DIR/freq_waves.txt (PD0 of cco1, cco2 taps TA0 and TB0) and freq_window.txt
(supply and window). f1 is cco1's ring frequency: PD0 = TA0 XOR TB0 of cco1 has two rising edges a
cycle, spaced unequally unless the taps have 50% duty, so f1 is taken over an even number of PD0
intervals. f2 is the mean of cco2's two rings. Prints f1_mhz,
f2_mhz, the relative distance (%) of f1/f_CH, f2/f_CLK, f2/f1, f2/f_CH and f1/f_CLK from the nearest
p/q with p, q <= 6, of 30 f2/f_CLK from the nearest multiple of 15 and of 2N f1 from the nearest
multiple of f_CH, and the smallest of them all as min_ratio_clearance_pct.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from osc_measure import (MeasureError, crossings, frequency, frequency_plan, get,  # noqa: E402
                         read_keyed, read_wrdata)

F_CLK = 16e6
F_CH = F_CLK / 8
N = 5                 # cco1 taps


def read_window(path):
    got = read_keyed(path, {'vdd': 1, 'window': 2})
    return got['vdd'][0], got['window']


def pd_f1(t, pd, thr, t0, t1):
    """cco1's frequency from its XOR output: two rising edges a cycle, over an even count."""
    e = crossings(t, pd, thr, True)
    e = e[(e >= t0) & (e <= t1)]
    n = (len(e) - 1) // 2 * 2
    if n < 4:
        raise MeasureError('PD0 has %d rising edges in the window: need 5 (two cycles of cco1)' % len(e))
    return n / 2 / (e[n] - e[0])


def report(f1, f2):
    d = frequency_plan(f1, f2, F_CLK, F_CH, N)
    print('f1_mhz = %.4f' % (f1 / 1e6))
    print('f2_mhz = %.4f' % (f2 / 1e6))
    print('f1_fch_dist_pct = %.3f' % d['f1_fch'])
    print('f2_fclk_dist_pct = %.3f' % d['f2_fclk'])
    print('f2_f1_dist_pct = %.3f' % d['f2_f1'])
    print('f2_fch_dist_pct = %.3f' % d['f2_fch'])
    print('f1_fclk_dist_pct = %.3f' % d['f1_fclk'])
    print('unary_rotation_dist_pct = %.3f' % d['unary_rot'])
    print('pwm_fch_dist_pct = %.3f' % d['pwm_fch'])
    print('min_ratio_clearance_pct = %.3f' % d['min'])
    return d


def main(d):
    vdd, (t0, t1) = read_window(os.path.join(d, 'freq_window.txt'))
    t, cols = read_wrdata(os.path.join(d, 'freq_waves.txt'), ['pd0', 'ta0', 'tb0'])
    thr = vdd / 2
    f1 = pd_f1(t, get(cols, 'pd0'), thr, t0, t1)
    fa = frequency(t, get(cols, 'ta0'), thr, t0, t1, min_cycles=10)
    fb = frequency(t, get(cols, 'tb0'), thr, t0, t1, min_cycles=10)
    report(f1, (fa + fb) / 2)


if __name__ == '__main__':
    try:
        main(os.environ.get('SIGNOFF_DIR') or (sys.argv[1] if len(sys.argv) > 1 else '.'))
    except MeasureError as e:
        print('freq_post: error: %s' % e, file=sys.stderr)
        sys.exit(1)
