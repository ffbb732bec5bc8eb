"""Known answers for the guard_gain post (scripts/guard_gain_post.py)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import guard_gain_post as gg  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def _square(time, f, phase0=0.0, vdd=1.8):
    return np.where(((f * time + phase0) % 1.0) < 0.5, vdd, 0.0)


def _node(time, drive, tau):
    """A ring input node's difference: first order, driven by `drive` while CLK is high (the guard
    open, from T_REL + k T_CLK for half a period), relaxing with tau while the guard is shut."""
    high = ((time - gg.T_REL) % gg.T_CLK) < gg.T_CLK / 2
    u = np.where((time >= gg.T_REL) & high, drive, 0.0)
    v = np.zeros_like(time)
    a = np.exp(-np.diff(time) / tau)
    for k in range(1, len(time)):
        v[k] = u[k - 1] + (v[k - 1] - u[k - 1]) * a[k - 1]
    return v


def _record(f1a, f1b, f2a, f2b, t_end=gg.T_STOP + 0.1e-9, step=0.05e-9, drive=0.01, tau1=50e-9, tau2=25e-9):
    time = np.arange(0.0, t_end, step)
    d1, d2 = _node(time, drive, tau1), _node(time, drive, tau2)
    return time, {"c1ta": _square(time, f1a, 0.1), "c1tb": _square(time, f1b, 0.3),
                  "TA0": _square(time, f2a, 0.2), "TB0": _square(time, f2b, 0.7),
                  "O1P": 0.7 + d1 / 2, "O1N": 0.71 - d1 / 2, "O2P": 0.65 + d2 / 2, "O2N": 0.64 - d2 / 2}


def test_phase_interpolates_between_edges():
    edges = [1.0, 2.0, 4.0]
    assert gg.phase_at(edges, 1.5) == pytest.approx(0.5)
    assert gg.phase_at(edges, 3.0) == pytest.approx(1.5)
    # within a cycle of the ends: the nearest whole cycle's rate
    assert gg.phase_at(edges, 5.0) == pytest.approx(2.5)
    assert gg.phase_at(edges, 0.5) == pytest.approx(-0.5)
    assert gg.phase_at(edges, 6.5) == pytest.approx(3.25)
    with pytest.raises(gg.PostError, match="more than 1.5 cycles"):
        gg.phase_at(edges, 7.5)
    with pytest.raises(gg.PostError, match="more than 1.5 cycles"):
        gg.phase_at(edges, -1.0)
    with pytest.raises(gg.PostError, match="fewer than two"):
        gg.phase_at([1.0], 1.0)


def test_known_frequency_differences_and_sign():
    # cco1 0.9 MHz +/- 30 kHz, cco2 8.7 MHz with A 200 kHz slower: df read within 300 Hz (the edges
    # of these square waves are quantised to the 0.05 ns step), signs kept.
    time, w = _record(0.93e6, 0.9e6, 8.6e6, 8.8e6)
    assert gg.freq_difference(time, w["c1ta"], w["c1tb"]) == pytest.approx(30e3, abs=300)
    assert gg.freq_difference(time, w["TA0"], w["TB0"]) == pytest.approx(-200e3, abs=300)
    assert gg.ring_frequency(time, w["TB0"]) == pytest.approx(8.8e6, rel=1e-5)


def test_gain_offset_and_the_wrong_sign():
    # 50 kHz a code, centred 1 code off: df(61) = +125 + 50, df(66) = -125 + 50 kHz
    gain, off = gg.gains(175e3, -75e3)
    assert gain == pytest.approx(50e3)
    assert off == pytest.approx(-1.0)
    with pytest.raises(gg.PostError, match="not positive"):
        gg.gains(-75e3, 175e3)          # codes swapped: the path drives the wrong way


def test_static_gain_known_answer():
    # tt's table before this change: 62.344 uA/V x 0.61825 MHz/uA x 0.31756 V/FS / 63.5, half the period
    assert gg.static_khz_per_code(62.344, 0.61825, 0.31756) == pytest.approx(96.38, abs=0.01)
    with pytest.raises(gg.PostError):
        gg.static_khz_per_code(0.0, 0.61825, 0.31756)


def test_secant_static_gain_through_the_bound():
    # far from the bound the secant is the slope; at x = gm v / Ib it is tanh(x)/x of it
    slope = gg.static_khz_per_code(62.344, 0.61825, 0.31756)
    assert gg.static_secant_khz_per_code(62.344, 1e3, 0.61825, 0.31756) == pytest.approx(slope, rel=1e-4)
    x = 62.344 * 0.31756 * 2.5 / 63.5 / 1.13                 # codes 61 and 66 at tt: x = 0.689
    assert gg.static_secant_khz_per_code(62.344, 1.13, 0.61825, 0.31756) == pytest.approx(
        slope * math.tanh(x) / x, rel=1e-4)
    assert math.tanh(x) / x == pytest.approx(0.87, abs=0.01)
    with pytest.raises(gg.PostError):
        gg.static_secant_khz_per_code(62.344, 0.0, 0.61825, 0.31756)


def test_figures_share_from_the_table(monkeypatch):
    monkeypatch.setitem(gg.tm.CORNERS, "test", dict(gm1=10.0, i1b=1e3, k1=0.1, gm2=100.0, i2b=1e4, k2=1.0,
                                                    a_vx=0.635))
    s1 = gg.static_secant_khz_per_code(10.0, 1e3, 0.1, 0.635)       # 5 kHz a code
    s2 = gg.static_secant_khz_per_code(100.0, 1e4, 1.0, 0.635)      # 500 kHz a code
    assert (s1, s2) == (pytest.approx(5.0, rel=1e-4), pytest.approx(500.0, rel=1e-4))
    # shares 0.8 (O1) and 1.1 (O2); df(code) = g (63.5 - code) + c with c = 2 g on cco1: offset -2 codes
    g1, g2 = 0.8 * s1 * 1e3, 1.1 * s2 * 1e3
    rec = {code: _record(0.9e6 + g1 * (63.5 - code) + 2 * g1, 0.9e6, 8.7e6 + g2 * (63.5 - code), 8.7e6,
                         drive=0.004 * (63.5 - code), tau1=50e-9, tau2=25e-9)
           for code in (61, 66)}
    f = gg.figures(rec, "test")
    assert f["o1_share"] == pytest.approx(0.8, abs=0.01)
    assert f["o2_share"] == pytest.approx(1.1, abs=0.01)
    assert f["cco1_offset_codes"] == pytest.approx(-2.0, abs=0.02)
    assert f["f1_mhz"] == pytest.approx(0.9 + 0.5 * 2 * g1 / 1e6, abs=1e-3)
    # the input nodes' relaxation while the guard is shut: 50 and 25 ns, not swapped
    assert f["tau1_ns"] == pytest.approx(50.0, rel=0.02)
    assert f["tau2_ns"] == pytest.approx(25.0, rel=0.02)


def test_relaxation_tau_known_and_failing():
    phase = (np.arange(125) + 0.5) * gg.T_CLK / 125
    shut = phase >= gg.T_CLK / 2
    dv = np.where(shut, 3e-3 * np.exp(-(phase - gg.T_CLK / 2) / 40e-9), 1e-3)
    assert gg.relaxation_tau(phase, dv) == pytest.approx(40e-9, rel=1e-3)
    assert gg.relaxation_tau(phase, -dv) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(gg.PostError, match="changes sign"):
        gg.relaxation_tau(phase, np.where(shut, np.cos(phase / 5e-9), 1.0))
    with pytest.raises(gg.PostError, match="does not decay"):
        gg.relaxation_tau(phase, np.where(shut, np.exp(phase / 40e-9), 1.0))


def test_short_or_missing_or_garbled_records_fail(monkeypatch):
    short = _record(0.93e6, 0.9e6, 8.6e6, 8.8e6, t_end=gg.T_STOP - 1e-6)
    full = _record(0.93e6, 0.9e6, 8.6e6, 8.8e6)
    with pytest.raises(gg.PostError, match="not the window"):
        gg.figures({61: short, 66: full}, "tt")
    with pytest.raises(gg.PostError, match="no record for code 66"):
        gg.figures({61: full}, "tt")
    with pytest.raises(gg.PostError, match="no block numbers"):
        gg.figures({61: full, 66: full}, "nowhere")
    time, w = full
    w = dict(w, TA0=np.zeros_like(time))
    with pytest.raises(gg.PostError, match="does not swing"):
        gg.figures({61: (time, w), 66: full}, "tt")
    with pytest.raises(gg.measure.MeasureError, match="not a number"):
        gg.measure.read_wrdata(CASES / "guard_gain_garbled.txt", gg.NAMES)


def test_main_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        gg.main()
    assert "SIGNOFF_DIR" in str(stop.value)
