"""Known answers for the step bench's post (scripts/step_post.py) on a synthetic record."""

import numpy as np
import pytest

import dsm_measure as m
import step_post as sp
from records import write_record

T = sp.T


def test_step_figures_known(tmp_path):
    codes = [63, 64] * 16 + [90, 110, 118] + [121, 120] * 20
    write_record(tmp_path / "step.txt", codes, release_edge=sp.RELEASE_EDGE)
    figures = sp.measure(tmp_path / "step.txt", 1.8)
    assert figures["startup_err_pctfs"] == pytest.approx(0.0, abs=1e-9)
    # after the step the ideal is 63.5 + 0.9·63.5 = 120.65; codes average 120.5: 0.236% FS
    assert figures["err_pctfs"] == pytest.approx(0.15 / 0.635, rel=1e-3)
    assert figures["step_settle_clock"] == 9          # the first average free of 90, 110, 118 ends at 32+2+7
    assert figures["peak_code"] == 121
    assert figures["cco1_slips"] == 0


def test_startup_error_sign_free_and_scaled(tmp_path):
    codes = [65] * 32 + [121] * 30                   # 1.5 codes high at start-up: 2.36% FS
    write_record(tmp_path / "step.txt", codes, release_edge=sp.RELEASE_EDGE)
    assert sp.measure(tmp_path / "step.txt", 1.8)["startup_err_pctfs"] == pytest.approx(1.5 / 0.635, rel=1e-3)


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "step.txt", [64] * 40, release_edge=sp.RELEASE_EDGE)
    with pytest.raises(m.MeasureError, match="samples"):
        sp.measure(tmp_path / "step.txt", 1.8)


def test_analysis_seconds(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("stuff\nTotal analysis time (seconds) = 123.5\n")
    assert sp.analysis_seconds(log) == 123.5
    log.write_text("nothing here\n")
    with pytest.raises(m.MeasureError):
        sp.analysis_seconds(log)
    with pytest.raises(m.MeasureError):
        sp.analysis_seconds(tmp_path / "missing.log")
