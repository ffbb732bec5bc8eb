"""Known answers for the loop model's first cut (model/thinring_model.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thinring_model as tm  # noqa: E402


def test_xor_duty_folds():
    assert tm.xor_duty(0.1) == pytest.approx(0.2)
    assert tm.xor_duty(0.25) == pytest.approx(0.5)
    assert tm.xor_duty(0.6) == pytest.approx(0.8)
    assert tm.xor_duty(1.1) == pytest.approx(0.2)


def test_dc_input_reads_its_code():
    # +0.5 FS reads 63.5 + 31.75 = 95.25 codes on average; -0.5 FS reads 31.75 (sign and scale).
    for x, want in ((0.5, 95.25), (-0.5, 31.75)):
        codes, _ = tm.simulate(tm.Loop(), lambda t, x=x: x, 80)
        assert np.mean(codes[40:80]) == pytest.approx(want, abs=0.4)


def test_zero_input_sits_at_mid_scale():
    codes, phi1 = tm.simulate(tm.Loop(), lambda t: 0.0, 40)
    assert set(codes[8:]) <= {63, 64}
    assert np.max(np.abs(phi1 - 0.25)) < 0.05
