"""Tests of the avx bench's post (scripts/avx_post.py): a_vx, its spread and the chop-edge settling.

The records are synthetic (tests/cases/avx_make.py): a known gain a and time constant tau at each
point, written into a temporary folder; the garbled records are files in tests/cases/.
"""
import subprocess
import sys
from pathlib import Path

import pytest

import avx_post
from osc_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / 'tests' / 'cases'
sys.path.insert(0, str(CASES))
import avx_make  # noqa: E402

# the deck's points: inputs 0, 0.1, 0.5, 0.9 FS with the DAC at the nearest code (y in FS)
XS = [(0.0, 0.5 / 63.5), (0.1, 6.5 / 63.5), (0.5, 31.5 / 63.5), (0.9, 57.5 / 63.5)]


def figures(text):
    out = {}
    for line in text.splitlines():
        name, _, value = line.partition(' = ')
        out[name.strip()] = float(value)
    return out


def run_main(d, capsys):
    avx_post.main(str(d))
    return figures(capsys.readouterr().out)


def test_known_gain_and_time_constant(tmp_path, capsys):
    # a = 0.3 V/FS, tau = 3 ns at every point: a factor of 2 (dx against 2 dx) or a swapped
    # window (sign) moves a_vx far outside 1e-4; tau from the fit within 1%
    avx_make.write_case(tmp_path, [(x, 0.3, 3e-9, y) for x, y in XS])
    f = run_main(tmp_path, capsys)
    for tag in ('0', '0p1', '0p5', '0p9'):
        assert f['a_vx_' + tag] == pytest.approx(0.3, rel=1e-4)
        assert f['tau_%s_ns' % tag] == pytest.approx(3.0, rel=0.01)
    assert f['a_vx'] == pytest.approx(0.3, rel=1e-4)
    assert f['tau_ns'] == pytest.approx(3.0, rel=0.01)
    assert f['a_vx_spread_pct'] < 0.01
    # the demodulated node: a (x -/+ dx - y), 0.3 (0.1 - 0.05 - 6.5/63.5) = -15.7 mV at 0.1 FS
    assert f['vx_demod_a_0p1_mv'] == pytest.approx(1e3 * 0.3 * (0.05 - 6.5 / 63.5), abs=0.05)
    assert f['vx_demod_b_0p1_mv'] == pytest.approx(1e3 * 0.3 * (0.15 - 6.5 / 63.5), abs=0.05)


@pytest.mark.parametrize('order', [(0, 1), (1, 0)])
def test_worst_of_unequal_points_in_both_orders(tmp_path, capsys, order):
    # two points, 0.30 V/FS with tau 2 ns and 0.33 V/FS with tau 5 ns, in either order
    pts = [(0.1, 0.30, 2e-9, 6.5 / 63.5), (0.5, 0.33, 5e-9, 31.5 / 63.5)]
    avx_make.write_case(tmp_path, [pts[i] for i in order])
    f = run_main(tmp_path, capsys)
    assert f['tau_ns'] == pytest.approx(5.0, rel=0.01)
    assert f['a_vx_0p1'] == pytest.approx(0.30, rel=1e-3)
    assert f['a_vx_0p5'] == pytest.approx(0.33, rel=2e-3)   # 5 ns: e^(-31/5) of it unsettled
    lo, hi = f['a_vx_0p1'], f['a_vx_0p5']
    assert f['a_vx_spread_pct'] == pytest.approx(100 * (hi - lo) / ((hi + lo) / 2), rel=1e-3)
    assert f['a_vx_spread_pct'] == pytest.approx(100 * 0.03 / 0.315, rel=5e-3)


def test_swapped_sign_fails(tmp_path):
    # VXP and VXN swapped: the demodulated gain comes out negative, which the post refuses
    avx_make.write_case(tmp_path, [(x, 0.3, 3e-9, y) for x, y in XS], sign=-1.0)
    with pytest.raises(MeasureError, match='not positive'):
        avx_post.main(str(tmp_path))


@pytest.mark.parametrize('tau, lo, hi', [(20e-9, 19.4, 20.6), (50e-9, 35.0, 55.0)])
def test_slow_settling_is_read_not_clipped(tmp_path, capsys, tau, lo, hi):
    # time constants far over the row (the standard-Vt chopper read 65 ns at ss_1v71_m40) are
    # measured: 20 ns within 3%; 50 ns, whose settled line is still 2% short at the end of the
    # half, reads low but far over the row
    avx_make.write_case(tmp_path, [(0.5, 0.3, tau, 31.5 / 63.5)])
    f = run_main(tmp_path, capsys)
    assert lo < f['tau_ns'] < hi


def test_truncated_record_fails(tmp_path):
    # the record stops after five chop edges: window B ([e4, e6)) cannot be demodulated
    avx_make.write_case(tmp_path, [(0.5, 0.3, 3e-9, 31.5 / 63.5)], nedges=5)
    with pytest.raises(MeasureError, match='chop edges'):
        avx_post.main(str(tmp_path))


def test_missing_wave_file_fails(tmp_path):
    avx_make.write_case(tmp_path, [(0.5, 0.3, 3e-9, 31.5 / 63.5)])
    (tmp_path / 'avx_p1.txt').unlink()
    with pytest.raises(MeasureError, match='missing bench output'):
        avx_post.main(str(tmp_path))


def test_garbled_points_file_fails(tmp_path):
    (tmp_path / 'avx_points.txt').write_text((CASES / 'avx_points_garbled.txt').read_text())
    with pytest.raises(MeasureError, match='garbled'):
        avx_post.main(str(tmp_path))


def test_garbled_wave_file_fails_from_the_command_line(tmp_path):
    avx_make.write_case(tmp_path, [(0.5, 0.3, 3e-9, 31.5 / 63.5)])
    (tmp_path / 'avx_p1.txt').write_text((CASES / 'avx_wave_garbled.txt').read_text())
    r = subprocess.run([sys.executable, str(ROOT / 'scripts' / 'avx_post.py'), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert 'avx_post: error:' in r.stderr and 'not a number' in r.stderr
