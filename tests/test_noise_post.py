"""Known answers for the chopped-noise estimate of the noise bench."""
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import noise_post as npst  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
B = 125e3 - 1e3


def test_white_unchanged_without_guard():
    f, d = npst.read_density(os.path.join(CASES, "noise_white_10nv.txt"))
    vn, vb = npst.inband_noise(f, d, guard=False)
    assert vn == pytest.approx(10e-9 * math.sqrt(B), rel=0.01)
    assert vb == pytest.approx(0.0, abs=1e-12)      # chopping leaves no baseband term


def test_white_sqrt2_with_half_guard():
    f, d = npst.read_density(os.path.join(CASES, "noise_white_10nv.txt"))
    vn, _ = npst.inband_noise(f, d, guard=True)
    assert vn == pytest.approx(math.sqrt(2) * 10e-9 * math.sqrt(B), rel=0.01)


def _tone(fc, area, halfwidth=2e3):
    """triangle of PSD with the given area centred on fc, zero elsewhere, density grid to 50 MHz"""
    pts = sorted(set([100.0, 1e3, fc - halfwidth, fc, fc + halfwidth, 50e6]))
    peak = area / halfwidth
    dens = [math.sqrt(peak) if x == fc else 0.0 for x in pts]
    return pts, dens


@pytest.mark.parametrize("offset", [+20e3, -20e3])
def test_tone_at_fch_folds_by_4_over_pi2(offset):
    area = 1e-12                                      # V^2
    f, d = _tone(2e6 + offset, area)
    vn, _ = npst.inband_noise(f, d, guard=False)
    assert vn ** 2 == pytest.approx(4 / math.pi ** 2 * area, rel=0.01)


def test_tone_at_third_harmonic_folds_by_4_over_9pi2():
    area = 1e-12
    f, d = _tone(6e6 + 50e3, area)
    vn, _ = npst.inband_noise(f, d, guard=False)
    assert vn ** 2 == pytest.approx(4 / (9 * math.pi ** 2) * area, rel=0.01)


def test_tone_at_even_harmonic_is_rejected_without_guard():
    f, d = _tone(4e6 + 50e3, 1e-12)
    vn, _ = npst.inband_noise(f, d, guard=False)
    assert vn ** 2 < 1e-6 * 1e-12


def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(npst.NoiseDataError, match="missing"):
        npst.read_density(str(tmp_path / "none.txt"))


def test_garbled_file_fails_clearly():
    with pytest.raises(npst.NoiseDataError, match="not numbers|bad value"):
        npst.read_density(os.path.join(CASES, "noise_garbled.txt"))


def test_short_grid_fails():
    f, d = npst.read_density(os.path.join(CASES, "noise_short.txt"))
    with pytest.raises(npst.NoiseDataError, match="folding needs"):
        npst.inband_noise(f, d)


def _run(o1, o2):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_post.py"),
                           os.path.join(CASES, o1), os.path.join(CASES, o2)], capture_output=True, text=True)


def _figures(stdout):
    return {l.split("=")[0].strip(): float(l.split("=")[1]) for l in stdout.splitlines() if l.startswith("vn_")}


W10 = math.sqrt(2) * 10e-3 * math.sqrt(B)           # uV rms of a 10 nV/rtHz white density with the guard


# Equal flat gains (tests/cases/gain_white_*.txt): the O2 path's weight is K2·2π·125 kHz/(4·FP·K1).
WEIGHT = 0.99e12 * 2 * math.pi * 125e3 / (4 * 4.95e6 * 0.62e12)


@pytest.mark.parametrize("o1, o2, n1, n2", [("noise_white_10nv.txt", "noise_white_20nv.txt", 1, 2),
                                            ("noise_white_20nv.txt", "noise_white_10nv.txt", 2, 1)])
def test_main_adds_the_weighted_o2_path_in_both_orders(o1, o2, n1, n2):
    r = _run(o1, o2)
    assert r.returncode == 0, r.stderr
    f = _figures(r.stdout)
    assert f["vn_o1_uvrms"] == pytest.approx(n1 * W10, rel=0.01)
    assert f["vn_o2_uvrms"] == pytest.approx(n2 * W10, rel=0.01)
    assert f["vn_uvrms"] == pytest.approx(W10 * math.sqrt(n1 ** 2 + (WEIGHT * n2) ** 2), rel=0.01)
    assert "estimate from .noise" in r.stdout


def test_o2_weight_known_and_scaled():
    assert npst.o2_weight(50e-6, 50e-6) == pytest.approx(WEIGHT)
    assert WEIGHT == pytest.approx(0.0633, abs=0.001)
    # twice the O2 gain doubles the weight; twice the O1 gain halves it
    assert npst.o2_weight(50e-6, 100e-6) == pytest.approx(2 * WEIGHT)
    assert npst.o2_weight(100e-6, 50e-6) == pytest.approx(WEIGHT / 2)


def test_combined_known_answer_and_garbled_input():
    assert npst.combined(3e-6, 40e-6, 0.1) == pytest.approx(5e-6)
    assert npst.combined(3e-6, 0.0, 0.1) == pytest.approx(3e-6)
    with pytest.raises(npst.NoiseDataError):
        npst.combined(float("nan"), 1e-6, 0.1)
    with pytest.raises(npst.NoiseDataError):
        npst.o2_weight(-1e-6, 1e-6)


def test_main_fails_on_garbled_input():
    r = _run("noise_white_10nv.txt", "noise_garbled.txt")
    assert r.returncode != 0
    assert "error" in r.stderr


def test_main_fails_on_missing_path_file(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_post.py"),
                        os.path.join(CASES, "noise_white_10nv.txt"), str(tmp_path / "noise_o2.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "missing" in r.stderr


def _noise(name):
    return npst.read_noise(os.path.join(CASES, name))


def test_output_density_with_flat_gain_matches_input_referred():
    f, d, o = _noise("noise_fe_gain100.txt")
    vn, _ = npst.inband_noise(f, d, guard=True, out=o)
    assert vn == pytest.approx(math.sqrt(2) * 10e-9 * math.sqrt(B), rel=0.01)


def test_rolled_off_gain_does_not_inflate_the_figure():
    # the output noise is the same as with gain 100; only the gain far above f_CH has fallen
    f, d, o = _noise("noise_fe_rolloff.txt")
    vn, _ = npst.inband_noise(f, d, guard=True, out=o)
    assert vn == pytest.approx(math.sqrt(2) * 10e-9 * math.sqrt(B), rel=0.02)
    old, _ = npst.inband_noise(f, d, guard=True)        # input-referred folding would read far higher
    assert old > 3 * vn


def test_phase_lag_of_60_degrees_doubles_the_figure_without_guard():
    f, d, o = _noise("noise_fe_gain100.txt")
    g = npst.read_gain(os.path.join(CASES, "gain_fe_lag60.txt"))
    vn, _ = npst.inband_noise(f, d, guard=False, out=o, gain=g)
    assert vn == pytest.approx(2 * 10e-9 * math.sqrt(B), rel=0.01)   # G_eff = G cos 60 deg


def test_garbled_gain_file_fails_clearly():
    with pytest.raises(npst.NoiseDataError, match="expected 'f re f im'|not numbers"):
        npst.read_gain(os.path.join(CASES, "noise_white_10nv.txt"))


# The guard shut: what still drives the rings then (guard_o1.txt, guard_o2.txt) is folded with c(1 - w).
def test_guard_shut_density_equal_to_the_open_one_adds_sqrt2():
    # white 10 nV/rtHz at the input through a flat gain of 100 (output 1 uV/rtHz); the same output
    # density while the guard is shut doubles the power: sqrt(2) x sqrt(2) x 10 nV x sqrt(B)
    f, d, o = _noise("noise_fe_gain100.txt")
    vn, _ = npst.inband_noise(f, d, guard=True, out=o, shut=[1e-6] * len(f))
    assert vn == pytest.approx(2 * 10e-9 * math.sqrt(B), rel=0.01)
    # a shut density of half the open one adds a quarter of its power
    vq, _ = npst.inband_noise(f, d, guard=True, out=o, shut=[0.5e-6] * len(f))
    assert vq == pytest.approx(math.sqrt(2 * 1.25) * 10e-9 * math.sqrt(B), rel=0.01)


def test_guard_shut_density_beside_an_input_referred_one():
    # input-referred 10 nV/rtHz only, flat gain 5e-5: a shut output density of 5e-13 is the same noise
    f, d, _ = _noise("noise_white_10nv.txt")
    vn, _ = npst.inband_noise(f, d, guard=True, shut=[5e-13] * len(f), shut_gain=5e-5)
    assert vn == pytest.approx(2 * 10e-9 * math.sqrt(B), rel=0.01)
    zero, _ = npst.inband_noise(f, d, guard=True, shut=[0.0] * len(f), shut_gain=5e-5)
    assert zero == pytest.approx(math.sqrt(2) * 10e-9 * math.sqrt(B), rel=0.01)


def test_guard_shut_density_errors():
    f, d, o = _noise("noise_fe_gain100.txt")
    with pytest.raises(npst.NoiseDataError, match="points"):
        npst.inband_noise(f, d, guard=True, out=o, shut=[1e-6] * (len(f) - 1))
    with pytest.raises(npst.NoiseDataError, match="guard's timing"):
        npst.inband_noise(f, d, guard=False, out=o, shut=[1e-6] * len(f))
    with pytest.raises(npst.NoiseDataError, match="path's gain"):
        npst.inband_noise(f, d, guard=True, shut=[1e-6] * len(f))


def test_main_fails_without_the_guard_shut_file(tmp_path):
    import shutil
    for name in ("noise_white_10nv.txt", "gain_white_10nv.txt", "noise_white_20nv.txt", "gain_white_20nv.txt",
                 "guard_white_20nv.txt"):
        shutil.copy(os.path.join(CASES, name), tmp_path / name)
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "noise_post.py"),
                        str(tmp_path / "noise_white_10nv.txt"), str(tmp_path / "noise_white_20nv.txt")],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "guard_white_10nv.txt" in r.stderr and "missing" in r.stderr
