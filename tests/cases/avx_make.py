"""Writes synthetic avx bench records (avx_points.txt and one wave file a point) with a known answer.

The summing node as the avx deck drives it: CLK at 16 MHz (rising edges at 20 ns + k 62.5 ns), CH
toggling at e_k = 364 ns + k 250 ns (CH low before e0), the input x - dx until e3 and x + dx from
it, the DAC at y. The DAC's part of VXP - VXN follows CH at once (-s a y); the input's part settles
to s a x_in with the time constant tau after every chop edge and the step (s = +1 while CH is low).
So a_vx is a and the settling time constant is tau exactly. Used by tests/test_avx_post.py, which
writes the records into a temporary folder.
"""
import numpy as np

TPER, TCLK0, E0, TCH = 62.5e-9, 20e-9, 364e-9, 250e-9
EDGE = 0.2e-9


def _clk(t, vdd):
    ph = np.mod(t - TCLK0, TPER)
    v = np.where(ph < TPER / 2, vdd, 0.0)
    # linear edges of 0.5 ns centred on the crossings
    for c, up in ((0.0, True), (TPER / 2, False)):
        d = ph - c
        d = np.where(d > TPER / 2, d - TPER, d)
        m = np.abs(d) < 0.25e-9
        frac = (d[m] + 0.25e-9) / 0.5e-9
        v[m] = vdd * (frac if up else 1 - frac)
    return np.where(t < TCLK0 - 0.25e-9, 0.0, v)


def wave(x, a, tau, y, dx=0.05, vdd=1.8, nedges=7, sign=1.0, dt=0.1e-9):
    """(t, vxp, vxn, ch, clk) of one point."""
    stop = E0 + (nedges - 1) * TCH + 20e-9
    t = np.arange(0.0, stop, dt)
    edges = [E0 + k * TCH for k in range(nedges)]
    ch = np.zeros_like(t)
    for k, e in enumerate(edges):
        lvl = vdd if k % 2 == 0 else 0.0
        m = t >= e - EDGE / 2
        ramp = np.clip((t[m] - (e - EDGE / 2)) / EDGE, 0, 1)
        ch[m] = (vdd - lvl) + (2 * lvl - vdd) * ramp
    # s(t) and the input
    s = np.ones_like(t)
    for k, e in enumerate(edges):
        s[t >= e] = -1.0 if k % 2 == 0 else 1.0
    xin = np.where(t < edges[3], x - dx, x + dx)
    # the input's part settles after each event (chop edges and the step at e3)
    u = np.zeros_like(t)
    u0, tl = a * (x - dx), 0.0
    target = a * (x - dx)
    cur = u0
    events = sorted(set(edges))
    idx = 0
    for i, ti in enumerate(t):
        while idx < len(events) and ti >= events[idx]:
            te = events[idx]
            cur = target + (cur - target) * np.exp(-(te - tl) / tau)
            tl = te
            target = a * (-1.0 if idx % 2 == 0 else 1.0) * (x - dx if te < edges[3] else x + dx)
            idx += 1
        u[i] = target + (cur - target) * np.exp(-(ti - tl) / tau)
    vd = sign * (u - s * a * y)
    vcm = 0.55
    return t, vcm + vd / 2, vcm - vd / 2, ch, _clk(t, vdd)


def write_case(folder, points, dx=0.05, vdd=1.8, windows=(1, 3, 4, 6), sign=1.0, nedges=7):
    """points: (x, a, tau, y) each; writes avx_points.txt and avx_p1.txt ... into folder."""
    lines = ['windows %d %d %d %d' % windows, 'dx %g' % dx]
    for k, (x, a, tau, y) in enumerate(points, start=1):
        t, vp, vn, ch, clk = wave(x, a, tau, y, dx, vdd, nedges, sign)
        np.savetxt(folder / ('avx_p%d.txt' % k), np.column_stack([t, vp, vn, ch, clk]),
                   fmt='%.10e', header=' time v(VXP) v(VXN) v(CH) v(CLK)', comments='')
        lines.append('point avx_p%d %g' % (k, x))
    lines.append('vdd %g' % vdd)
    (folder / 'avx_points.txt').write_text('\n'.join(lines) + '\n')
