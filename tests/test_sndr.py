"""Known answers for the loop model's SNDR (model/thinring_model.py, sndr_db)."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thinring_model as tm  # noqa: E402

FS = 16e6
N = tm.SNDR_CLOCKS
DF = FS / N                      # 976.5625 Hz a bin


def _tone(amp, f, phase=0.0):
    t = np.arange(N) / FS
    return amp * np.sin(2 * np.pi * f * t + phase)


def test_sine_with_a_known_spur():
    # A bin-centred tone and a spur 1/100 of it (both lobes whole in the band): exactly 40 dB.
    # A factor of 2 in the spur's amplitude is 6 dB, in the power 3 dB.
    y = _tone(0.7, 21 * DF) + _tone(0.007, 63 * DF, 0.3)
    assert tm.sndr_db(y, FS, 21 * DF) == pytest.approx(40.0, abs=0.05)


def test_sine_with_known_white_noise():
    # -3 dBFS at 20 kHz (off-bin) with white noise of rms sigma over 0..fs/2: the counted bins
    # (above the DC bins, outside the tone's lobe, up to 125 kHz) carry sigma^2 M/(N/2) of it, so
    # SNDR = 10 log10(N A^2 / (4 sigma^2 M)).
    amp, sigma = 10 ** (-3 / 20), 1e-3
    m = int(125e3 // DF) + 1 - (tm.SNDR_DC_BINS + 1) - (2 * tm.SNDR_TONE_BINS + 1)
    want = 10 * math.log10(N * amp ** 2 / (4 * sigma ** 2 * m))
    assert want == pytest.approx(72.52, abs=0.02)
    # one record scatters by about 0.6 dB (the window's neighbouring bins are correlated): the
    # noise-to-signal ratio averaged over 8 fixed-seed records is within 0.4 dB
    ratios = []
    for seed in range(8):
        y = _tone(amp, 20e3) + np.random.default_rng(seed).normal(0.0, sigma, N)
        ratios.append(10 ** (-tm.sndr_db(y, FS, 20e3) / 10))
    assert -10 * math.log10(np.mean(ratios)) == pytest.approx(want, abs=0.4)
    # a DC offset is not noise
    assert tm.sndr_db(y + 0.3, FS, 20e3) == pytest.approx(tm.sndr_db(y, FS, 20e3), abs=0.01)


def test_noise_outside_the_band_is_not_counted():
    y = _tone(0.7, 21 * DF) + _tone(0.07, 200 * DF)         # a spur at 195 kHz, above the band
    assert tm.sndr_db(y, FS, 21 * DF) > 90


def test_tone_not_in_the_expected_bin_fails():
    # the record's tone at 30 kHz where 20 kHz is expected; and a spur larger than the tone
    with pytest.raises(tm.SndrError, match="not at the expected"):
        tm.sndr_db(_tone(0.7, 30e3), FS, 20e3)
    with pytest.raises(tm.SndrError, match="not at the expected"):
        tm.sndr_db(_tone(0.1, 20e3) + _tone(0.5, 60e3), FS, 20e3)


def test_truncated_or_garbled_record_fails():
    y = _tone(0.7, 20e3)
    with pytest.raises(tm.SndrError, match="16000 samples"):
        tm.sndr_db(y[:16000], FS, 20e3)
    y[100] = float("nan")
    with pytest.raises(tm.SndrError, match="non-finite"):
        tm.sndr_db(y, FS, 20e3)
    with pytest.raises(tm.SndrError, match="inside the band"):
        tm.sndr_db(_tone(0.7, 20e3), FS, 124e3)
