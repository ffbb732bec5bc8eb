"""a_vx and the chop-edge settling of the summing nodes, from the avx bench (design review DR-2, DR-31).

Reads $SIGNOFF_DIR/avx_points.txt and one wave file a point (avx_p1.txt ...: VXP, VXN, CH, CLK).
avx_points.txt holds
    windows A0 A1 B0 B1      the two windows in chop edges after the first (e0): A = [e_A0, e_A1),
                             B = [e_B0, e_B1), each a whole number of chop periods
    dx D                     the input is x - D before the step and x + D after it (in FS)
    point NAME X             one line a point: its wave file NAME and its input X (FS)
    vdd V                    the supply (thresholds at V/2)
For each point:
    D(W) = sum over the CLK-high halves in W of s * integral of (VXP - VXN) dt, over their total time,
           s = +1 while CH is low (straight) and -1 while it is high (crossed): the demodulated
           summing-node voltage that gm integrates
    a_vx = (D(B) - D(A)) / (2 D)                   volts of VXP - VXN per full scale of input
    tau  after each chop edge te (CH at V/2) inside A and B: the straight-line fit of ln|v - v_fin|
         from 8 ns after te (past the kick of the DAC lines' skew) while the deviation keeps its
         sign and stays over 5% of its value at 8 ns (to 28 ns at most), v = VXP - VXN and v_fin
         the straight line through its last two CLK-high halves before the next chop edge (the
         settled level with R_b's droop); the point's tau is the largest of its edges
Prints a_vx and tau for each point (named by its input: a_vx_0p1 for 0.1 FS), and
    tau_ns           the largest tau of all points (row: at most 3.9 ns, 8 time constants in the guard)
    a_vx             the mean of the points' a_vx (V/FS; the loop model's a_vx)
    a_vx_spread_pct  (largest - smallest) / mean of the points' a_vx, in % (row: at most 0.2%)
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from osc_measure import MeasureError, crossings, get, read_keyed, read_wrdata  # noqa: E402

FIT_T = (8e-9, 28e-9)            # the settling window after a chop edge (s): past the kick of the
                                 # DAC lines' skew (over by about 6 ns at ss_1v71_m40), before the
                                 # next rising CLK edge (about 30 ns after the chop edge)
FIT_FLOOR = 0.05                 # the fit ends where the deviation falls under 5% of its start
MIN_STEP_V = 0.5e-3              # an edge whose deviation at 8 ns is under this has nothing to settle
LINE_SKIP = 1e-9                 # CLK-high halves less their first and last ns (gm's guard edges)
HALVES_PER_CLK = 4               # CLK periods in a half chop period (f_CH = f_CLK / 8)


def read_points(path):
    got = read_keyed(path, {'windows': 4, 'dx': 1, 'vdd': 1}, repeat={'point': 2})
    win = [int(round(v)) for v in got['windows']]
    if not (0 <= win[0] < win[1] <= win[2] < win[3]) or (win[1] - win[0]) % 2 or (win[3] - win[2]) % 2:
        raise MeasureError('%s: windows %s are not two ordered whole chop periods' % (path, win))
    dx, vdd = got['dx'][0], got['vdd'][0]
    if dx <= 0 or vdd <= 0:
        raise MeasureError('%s: dx %g and vdd %g must be positive' % (path, dx, vdd))
    return win, dx, vdd, [(name, x) for name, x in got['point']]


def chop_edges(t, ch, thr):
    e = np.sort(np.concatenate([crossings(t, ch, thr, True), crossings(t, ch, thr, False)]))
    if len(e) < 2:
        raise MeasureError('CH has %d edges: the chopper is not running' % len(e))
    return e


def _integral(t, v, a, b):
    """Integral of v over [a, b] with linear interpolation at both ends."""
    m = (t > a) & (t < b)
    ts = np.concatenate([[a], t[m], [b]])
    vs = np.concatenate([[np.interp(a, t, v)], v[m], [np.interp(b, t, v)]])
    return float(np.sum(0.5 * (vs[1:] + vs[:-1]) * np.diff(ts)))


def demodulated(t, vd, ch, clk, thr, t0, t1, halves):
    """D over [t0, t1): the demodulated mean of vd over the CLK-high halves inside it."""
    rises = crossings(t, clk, thr, True)
    falls = crossings(t, clk, thr, False)
    num = den = 0.0
    n = 0
    for r in rises[(rises >= t0) & (rises < t1)]:
        f = falls[falls > r]
        if len(f) == 0 or f[0] > t1:
            continue
        f = f[0]
        s = 1.0 if np.interp(0.5 * (r + f), t, ch) < thr else -1.0
        num += s * _integral(t, vd, r, f)
        den += f - r
        n += 1
    if n != HALVES_PER_CLK * halves:
        raise MeasureError('%d CLK-high halves between %.4g and %.4g s, expected %d'
                           % (n, t0, t1, HALVES_PER_CLK * halves))
    return num / den


def final_line(t, vd, clk, thr, te, t_next):
    """VXP - VXN settled after the chop edge te, as a straight line in time: the least-squares line
    through the last two CLK-high halves before the next chop edge t_next (R_b's slow droop of the
    summing node is in it, so that only the settling is left after it is taken off)."""
    rises = crossings(t, clk, thr, True)
    falls = crossings(t, clk, thr, False)
    r = rises[(rises > te) & (rises < t_next)]
    if len(r) < 2:
        raise MeasureError('%d rising CLK edges between the chop edges at %.4g and %.4g s, expected 4'
                           % (len(r), te, t_next))
    ts, vs = [], []
    for a in r[-2:]:
        f = falls[falls > a]
        if len(f) == 0 or f[0] > t_next + 2e-9:
            raise MeasureError('the CLK-high half after %.4g s does not end before the next chop edge' % a)
        m = (t > a + LINE_SKIP) & (t < f[0] - LINE_SKIP)
        ts.append(t[m])
        vs.append(vd[m])
    ts, vs = np.concatenate(ts), np.concatenate(vs)
    if len(ts) < 4:
        raise MeasureError('the CLK-high halves before %.4g s hold %d samples' % (t_next, len(ts)))
    return np.polyfit(ts - te, vs, 1)


def tau_at(t, vd, te, line):
    """Settling time constant after the chop edge te: the straight-line fit of ln|v - line| against
    time from FIT_T[0] after the edge while the deviation keeps its sign and stays over FIT_FLOOR of
    its value there (FIT_T[1] at most, before the next rising CLK edge); None when that first
    deviation is under MIN_STEP_V (an edge with nothing to settle)."""
    if te + FIT_T[1] > t[-1]:
        raise MeasureError('the record ends %.3g s after a chop edge, before its settling window'
                           % (t[-1] - te))
    ts = np.arange(FIT_T[0], FIT_T[1] + 1e-12, 0.1e-9)
    dev = np.interp(te + ts, t, vd) - np.polyval(line, ts)
    if abs(dev[0]) < MIN_STEP_V:
        return None
    keep = (np.sign(dev) == np.sign(dev[0])) & (np.abs(dev) >= FIT_FLOOR * abs(dev[0]))
    n = len(keep) if keep.all() else int(np.argmin(keep))
    if n < 5:
        raise MeasureError('VXP - VXN after the chop edge at %.4g s leaves its deviation at %.3g ns '
                           '(%.4g V) within 0.4 ns' % (te, 1e9 * FIT_T[0], dev[0]))
    slope = np.polyfit(ts[:n], np.log(np.abs(dev[:n])), 1)[0]
    if slope >= 0:
        raise MeasureError('VXP - VXN after the chop edge at %.4g s moves away from its final level'
                           % te)
    return -1.0 / slope


def point(path, win, dx, vdd):
    """(a_vx, tau or None, D(A), D(B)) of one point's wave file."""
    t, cols = read_wrdata(path, ['vxp', 'vxn', 'ch', 'clk'])
    vd = get(cols, 'vxp') - get(cols, 'vxn')
    ch, clk = get(cols, 'ch'), get(cols, 'clk')
    thr = vdd / 2
    e = chop_edges(t, ch, thr)
    if len(e) <= win[3]:
        raise MeasureError('%s: %d chop edges, the windows need %d' % (path, len(e), win[3] + 1))
    da = demodulated(t, vd, ch, clk, thr, e[win[0]], e[win[1]], win[1] - win[0])
    db = demodulated(t, vd, ch, clk, thr, e[win[2]], e[win[3]], win[3] - win[2])
    idx = list(range(win[0], win[1])) + list(range(win[2], win[3]))
    taus = [tau_at(t, vd, e[i], final_line(t, vd, clk, thr, e[i], e[i + 1])) for i in idx]
    taus = [x for x in taus if x is not None]
    return (db - da) / (2 * dx), (max(taus) if taus else None), da, db


def name_of(x):
    return ('%g' % x).replace('-', 'm').replace('.', 'p')


def main(d):
    win, dx, vdd, points = read_points(os.path.join(d, 'avx_points.txt'))
    avx, taus = [], []
    for name, x in points:
        a, tau, da, db = point(os.path.join(d, name + '.txt'), win, dx, vdd)
        if a <= 0:
            raise MeasureError('%s: a_vx %.4g V/FS is not positive (a sign or a swapped window)' % (name, a))
        tag = name_of(x)
        print('a_vx_%s = %.6f' % (tag, a))
        print('vx_demod_a_%s_mv = %.4f' % (tag, 1e3 * da))
        print('vx_demod_b_%s_mv = %.4f' % (tag, 1e3 * db))
        if tau is not None:
            print('tau_%s_ns = %.4f' % (tag, 1e9 * tau))
            taus.append(tau)
        avx.append(a)
    if not taus:
        raise MeasureError('no chop edge carried a step to fit a time constant')
    mean = sum(avx) / len(avx)
    print('tau_ns = %.4f' % (1e9 * max(taus)))
    print('a_vx = %.6f' % mean)
    print('a_vx_spread_pct = %.4f' % (100.0 * (max(avx) - min(avx)) / mean))


if __name__ == '__main__':
    try:
        main(os.environ.get('SIGNOFF_DIR') or (sys.argv[1] if len(sys.argv) > 1 else '.'))
    except MeasureError as e:
        print('avx_post: error: %s' % e, file=sys.stderr)
        sys.exit(1)
