"""Tests of the oscillator benches' measurements (scripts/osc_measure.py, ripple_post.py, freq_post.py)."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import freq_post
import osc_measure as om
import ripple_post

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
VDD = 1.8


def ring_taps(t, phase, n=15):
    """Square taps of an n-stage ring at phase (cycles): tap k edges at k/(2n) and k/(2n) + 1/2."""
    return [VDD * (np.mod(phase - k / (2 * n), 1.0) < 0.5) for k in range(n)]


def write_waves(path, t, cols):
    names = list(cols)
    with open(path, 'w') as f:
        f.write(' time ' + ' '.join('v(%s)' % n for n in names) + '\n')
        data = np.column_stack([t] + [cols[n] for n in names])
        np.savetxt(f, data, fmt='%.9e')


def ripple_case(d, ripple_cycles, f2a=9e6, f2b=8.9e6, f1=1.1e6):
    """Ring A with a sinusoidal phase ripple of ripple_cycles amplitude at 2N f1; ring B steady."""
    t = np.arange(0, 6e-6, 0.1e-9)
    fr = 2 * 5 * f1
    pa = f2a * t + ripple_cycles * np.sin(2 * np.pi * fr * t)
    pb = f2b * t + 0.3
    cols = {'pd0': VDD * (np.mod(2 * f1 * t, 1.0) < 0.5)}
    for k, v in enumerate(ring_taps(t, pa)):
        cols['ta%d' % k] = v
    for k, v in enumerate(ring_taps(t, pb)):
        cols['tb%d' % k] = v
    write_waves(d / 'ripple_waves.txt', t, cols)
    return t, cols


def test_ratio_distance_known_answers():
    # 0.55: 3/5 is 8.33% away, 1/2 is 10% away
    assert om.ratio_distance_pct(0.55) == pytest.approx(100 * abs(0.55 / 0.6 - 1), rel=1e-9)
    assert om.ratio_distance_pct(0.5) == pytest.approx(0.0, abs=1e-12)
    assert om.ratio_distance_pct(6.6) == pytest.approx(10.0, rel=1e-9)      # nearest is 6/1
    assert om.multiple_distance_pct(16.5, 15) == pytest.approx(10.0, rel=1e-9)
    assert om.multiple_distance_pct(29.0, 15) == pytest.approx(100 * abs(29 / 30 - 1), rel=1e-9)


def test_frequency_plan_picks_smallest_in_both_orders():
    d = om.frequency_plan(1.1e6, 8.8e6, 16e6, 2e6, 5)
    assert d['f1_fch'] == pytest.approx(100 * abs(0.55 / 0.6 - 1), rel=1e-9)
    assert d['unary_rot'] == pytest.approx(10.0, rel=1e-9)          # 30*8.8/16 = 16.5 vs 15
    assert d['pwm_fch'] == pytest.approx(100 * abs(11 / 12 - 1), rel=1e-9)
    assert d['min'] == min(v for k, v in d.items() if k != 'min')
    # the smallest moves with whichever ratio is closest, in either order of f1 and f2 closeness
    a = om.frequency_plan(1.01e6, 8.8e6, 16e6, 2e6, 5)   # f1 near f_CH/2: f1 is the smallest
    b = om.frequency_plan(1.1e6, 9.55e6, 16e6, 2e6, 5)   # f2 near 3/5 f_CLK: f2 is the smallest
    assert a['min'] == pytest.approx(a['f1_fch']) and a['min'] < 1.5
    assert b['min'] == pytest.approx(b['f2_fclk']) and b['min'] < 1.0
    # a factor of 2 in f1 is seen
    assert d['f1_fclk'] == pytest.approx(100 * abs(1.1 / 16 * 6 - 1), rel=1e-9)      # 1/6 is nearest
    assert om.frequency_plan(2.2e6, 8.8e6, 16e6, 2e6, 5)['f1_fclk'] == pytest.approx(100 * abs(2.2 / 16 * 6 - 1))


def test_frequency_and_phase_sign():
    t = np.arange(0, 3e-6, 0.1e-9)
    v = VDD * (np.mod(9e6 * t, 1.0) < 0.5)
    assert om.frequency(t, v, VDD / 2) == pytest.approx(9e6, rel=1e-3)
    ta = ring_taps(t, 9.0e6 * t)
    tb = ring_taps(t, 8.0e6 * t)
    g, dphi = om.phase_difference(t, ta, tb, VDD / 2, np.linspace(1e-6, 2e-6, 500))
    slope = np.polyfit(g, dphi, 1)[0]
    assert slope == pytest.approx(1.0e6, rel=1e-2)          # ring A faster: positive phase difference
    g, dphi = om.phase_difference(t, tb, ta, VDD / 2, np.linspace(1e-6, 2e-6, 500))
    assert np.polyfit(g, dphi, 1)[0] == pytest.approx(-1.0e6, rel=1e-2)


def test_ripple_known_answer(tmp_path):
    a = 0.01                                     # 0.01 cycle amplitude = 0.64 code p-p
    ripple_case(tmp_path, a)
    (tmp_path / 'ripple_windows.txt').write_text('vdd 1.8\nwindow w 1.0e-6 5.0e-6\n')
    t, cols = om.read_wrdata(str(tmp_path / 'ripple_waves.txt'))
    pp, duty, tpwm = ripple_post.ripple(t, cols, VDD, 1.0e-6, 5.0e-6)
    assert pp == pytest.approx(64 * a, rel=0.15)   # detrend edges and hard synthetic edges add about 10%
    assert duty == pytest.approx(0.5, abs=0.01)
    assert tpwm == pytest.approx(1 / 2.2e6, rel=1e-3)


def test_ripple_worst_window_in_both_orders(tmp_path, capsys):
    t = np.arange(0, 6e-6, 0.1e-9)
    f1 = 1.1e6
    env = np.where(t < 3e-6, 0.002, 0.012)       # small ripple first, large second
    for order in (1, -1):
        e = env if order == 1 else env[::-1]
        pa = 9e6 * t + e * np.sin(2 * np.pi * 10 * f1 * t)
        cols = {'pd0': VDD * (np.mod(2 * f1 * t, 1.0) < 0.5)}
        for k, v in enumerate(ring_taps(t, pa)):
            cols['ta%d' % k] = v
        for k, v in enumerate(ring_taps(t, 8.9e6 * t)):
            cols['tb%d' % k] = v
        write_waves(tmp_path / 'ripple_waves.txt', t, cols)
        (tmp_path / 'ripple_windows.txt').write_text(
            'vdd 1.8\nwindow first 0.6e-6 2.9e-6\nwindow second 3.1e-6 5.8e-6\n')
        ripple_post.main(str(tmp_path))
        out = capsys.readouterr().out
        vals = dict(line.split(' = ') for line in out.strip().splitlines())
        big = 'second' if order == 1 else 'first'
        assert float(vals['code_ripple_pp']) == pytest.approx(float(vals['ripple_%s_pp' % big]))
        assert float(vals['code_ripple_pp']) == pytest.approx(64 * 0.012, rel=0.1)


def test_freq_post_known_answer(tmp_path, capsys):
    t = np.arange(0, 5e-6, 0.1e-9)
    f1 = 1.1e6
    # XOR of two 50% taps 0.2 cycle apart: duty 0.4, two pulses a cycle
    pd0 = VDD * (np.mod(2 * f1 * t, 1.0) < 0.4)
    cols = {'pd0': pd0, 'ta0': VDD * (np.mod(9.0e6 * t, 1) < 0.5), 'tb0': VDD * (np.mod(8.6e6 * t, 1) < 0.5)}
    write_waves(tmp_path / 'freq_waves.txt', t, cols)
    (tmp_path / 'freq_window.txt').write_text('vdd 1.8\nwindow 1.0e-6 5.0e-6\n')
    freq_post.main(str(tmp_path))
    vals = dict(line.split(' = ') for line in capsys.readouterr().out.strip().splitlines())
    assert float(vals['f1_mhz']) == pytest.approx(1.1, rel=2e-3)
    assert float(vals['f2_mhz']) == pytest.approx(8.8, rel=2e-3)
    assert float(vals['min_ratio_clearance_pct']) == pytest.approx(100 * abs(0.55 / 0.6 - 1), rel=2e-2)


@pytest.mark.parametrize('case', ['osc_ragged_waves.txt', 'osc_garbled_waves.txt'])
def test_garbled_waves_fail(case):
    with pytest.raises(om.MeasureError):
        om.read_wrdata(str(CASES / case))


def test_missing_and_bad_inputs_fail_with_message(tmp_path):
    with pytest.raises(om.MeasureError, match='missing'):
        om.read_wrdata(str(tmp_path / 'none.txt'))
    with pytest.raises(om.MeasureError, match='garbled'):
        ripple_post.read_windows(str(CASES / 'osc_bad_windows.txt'))
    ripple_case(tmp_path, 0.0)
    with pytest.raises(om.MeasureError, match='no vector'):
        om.read_wrdata(str(tmp_path / 'ripple_waves.txt'), ['ta0', 'tc0'])
    for script in ('ripple_post.py', 'freq_post.py'):
        r = subprocess.run([sys.executable, str(ROOT / 'scripts' / script)], capture_output=True, text=True,
                           env=dict(os.environ, SIGNOFF_DIR=str(tmp_path / 'empty')))
        assert r.returncode != 0 and 'missing bench output' in r.stderr
