"""Tests of the cco bench's post (scripts/cco_post.py): tap spacing of ring A and its gain per uA."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import cco_post
import osc_measure as om

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
VDD = 1.8
N = 15
WINDOW = 'vdd 1.8\nwindow 0.4e-6 2.4e-6\nstep 2.8e-6 4.0e-6 2.0e-6\n'


def ring_edges(units, f1, f2=None, t_step=2.4e-6, t_end=4.0e-6, units2=None):
    """Edge times of an inverting 15-stage ring whose 30 phase steps a cycle take `units` (in T/30,
    summing to 30), at f1 up to t_step and f2 after (with `units2` after t_step, if given). Phase
    step j is tap j mod 15; it rises when j mod 15 + j div 15 is even (TA0 rises, TA1 falls, ...,
    TA0 falls at step 15, TA1 rises, ...)."""
    f2 = f1 if f2 is None else f2
    cum1 = np.concatenate([[0.0], np.cumsum(units)[:-1]]) / 30.0
    cum2 = cum1 if units2 is None else np.concatenate([[0.0], np.cumsum(units2)[:-1]]) / 30.0
    ph_step = f1 * t_step
    edges = {k: [] for k in range(N)}
    n = 0
    while True:
        for j in range(30):
            cum = cum1 if n + 0.05 < ph_step else cum2
            ph = n + 0.05 + cum[j]
            t = ph / f1 if ph < ph_step else t_step + (ph - ph_step) / f2
            if t > t_end:
                return edges
            edges[j % N].append((t, (j % N + j // N) % 2 == 0))
        n += 1


def write_case(d, units, f1=8e6, f2=None, drop_tap=None, units2=None):
    """Waves (0.1 ns grid, 0.4 ns linear edges) and window file of a ring with the given spacing."""
    t = np.arange(0, 4.0e-6, 0.1e-9)
    cols = {}
    for k, ev in ring_edges(units, f1, f2, units2=units2).items():
        pts_t, pts_v = [0.0], [0.0 if ev[0][1] else VDD]
        for te, rising in ev:
            lo, hi = (0.0, VDD) if rising else (VDD, 0.0)
            pts_t += [te - 0.2e-9, te + 0.2e-9]
            pts_v += [lo, hi]
        v = np.interp(t, pts_t, pts_v)
        cols['ta%d' % k] = np.zeros_like(t) if k == drop_tap else v
    with open(d / 'cco_waves.txt', 'w') as f:
        f.write(' time ' + ' '.join('v(%s)' % n for n in cols) + '\n')
        np.savetxt(f, np.column_stack([t] + list(cols.values())), fmt='%.9e')
    (d / 'cco_window.txt').write_text(WINDOW)


def run_post(d, capsys):
    cco_post.main(str(d))
    out = capsys.readouterr().out
    vals = dict(line.split(' = ') for line in out.strip().splitlines() if ' = ' in line)
    return {k: float(v) for k, v in vals.items()}, out


def test_even_taps_give_ratio_one(tmp_path, capsys):
    write_case(tmp_path, [1.0] * 30)
    v, out = run_post(tmp_path, capsys)
    assert v['tap_ratio_min'] == pytest.approx(1.0, abs=2e-3)
    assert v['tap_ratio_max'] == pytest.approx(1.0, abs=2e-3)
    assert 'T/30 is %.3f ns' % (1e9 / 8e6 / 30) in out


@pytest.mark.parametrize('first,second', [(0.6, 1.4), (1.4, 0.6)])
def test_paired_taps_in_both_orders(tmp_path, capsys, first, second):
    # taps bunched in pairs (DR-16): intervals alternate, in either order within the cycle
    write_case(tmp_path, [first, second] * 15)
    v, out = run_post(tmp_path, capsys)
    assert v['tap_ratio_min'] == pytest.approx(0.6, abs=2e-3)
    assert v['tap_ratio_max'] == pytest.approx(1.4, abs=2e-3)
    # the 30 intervals are printed in phase order from TA0 rising, TA1 falling next
    line = [ln for ln in out.splitlines() if ln.startswith('ring A tap intervals')][0]
    items = line.split(': ')[1].split()
    names, ns = items[0::2], [float(x) for x in items[1::2]]
    assert len(ns) == 30 and names[:3] == ['TA0r', 'TA1f', 'TA2r'] and names[15] == 'TA0f'
    unit = 1e9 / 8e6 / 30
    assert ns[0] == pytest.approx(first * unit, abs=2e-3) and ns[1] == pytest.approx(second * unit, abs=2e-3)


@pytest.mark.parametrize('pos', [0, 29])
def test_one_short_interval_found_wherever_it_is(tmp_path, capsys, pos):
    u = [30.0 / 29.5] * 30
    u[pos] = 0.5 * 30.0 / 29.5
    write_case(tmp_path, u)
    v, _ = run_post(tmp_path, capsys)
    assert v['tap_ratio_min'] == pytest.approx(0.5 * 30 / 29.5, abs=2e-3)
    assert v['tap_ratio_max'] == pytest.approx(30 / 29.5, abs=2e-3)


@pytest.mark.parametrize('f2,gain', [(10e6, 1.0), (12e6, 2.0), (6e6, -1.0)])
def test_gain_known_answer_and_sign(tmp_path, capsys, f2, gain):
    write_case(tmp_path, [1.0] * 30, f1=8e6, f2=f2)
    v, _ = run_post(tmp_path, capsys)
    assert v['gain_mhz_ua'] == pytest.approx(gain, rel=2e-3)


def test_stuck_tap_fails(tmp_path):
    write_case(tmp_path, [1.0] * 30, drop_tap=7)
    with pytest.raises(om.MeasureError, match='tap 7 has 0 rising edges'):
        cco_post.main(str(tmp_path))


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(om.MeasureError, match='garbled'):
        cco_post.read_window(str(CASES / 'cco_window_garbled.txt'))
    with pytest.raises(om.MeasureError, match='no step line'):
        (tmp_path / 'w.txt').write_text('vdd 1.8\nwindow 0.4e-6 2.4e-6\n')
        cco_post.read_window(str(tmp_path / 'w.txt'))
    write_case(tmp_path, [1.0] * 30)
    # a wave file without tap 14
    t, cols = om.read_wrdata(str(tmp_path / 'cco_waves.txt'))
    with open(tmp_path / 'cco_waves.txt', 'w') as f:
        names = ['ta%d' % k for k in range(14)]
        f.write(' time ' + ' '.join('v(%s)' % n for n in names) + '\n')
        np.savetxt(f, np.column_stack([t] + [cols[n] for n in names]), fmt='%.9e')
    with pytest.raises(om.MeasureError, match='no vector ta14'):
        cco_post.main(str(tmp_path))
    r = subprocess.run([sys.executable, str(ROOT / 'scripts' / 'cco_post.py')], capture_output=True, text=True,
                       env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / 'empty')))
    assert r.returncode != 0 and 'cco_post: error: missing bench output' in r.stderr


@pytest.mark.parametrize('quiet_short', [True, False])
def test_worst_window_in_both_orders(tmp_path, capsys, quiet_short):
    # one window has an interval of 0.5 and one of 1.5 (T/30 units); the other is even: the
    # figures are the worst of the two windows, whichever window holds the uneven one
    uneven = [1.0] * 30
    uneven[4], uneven[9] = 0.5, 1.5
    even = [1.0] * 30
    write_case(tmp_path, uneven if quiet_short else even, units2=even if quiet_short else uneven)
    vals, _ = run_post(tmp_path, capsys)
    assert vals['tap_ratio_min'] == pytest.approx(0.5, abs=0.02)
    assert vals['tap_ratio_max'] == pytest.approx(1.5, abs=0.02)
    window = 'quiet' if quiet_short else 'step'
    other = 'step' if quiet_short else 'quiet'
    assert vals['tap_ratio_min_' + window] == pytest.approx(0.5, abs=0.02)
    assert vals['tap_ratio_min_' + other] == pytest.approx(1.0, abs=0.02)
