"""Known answers for the ramp bench's measurement (scripts/ramp_bench.py) on synthetic records."""

import numpy as np
import pytest

import dsm_measure as m
import ramp_bench as rb
from records import write_record

T = rb.T


def ideal_sequence():
    edges = rb.TCLK0 + (rb.RELEASE_EDGE + np.arange(170)) * T
    return m.ideal_codes(edges, T, rb.input_diff)


def test_ideal_codes_follow_the_bench_ramp():
    ideal = ideal_sequence()
    assert ideal[0] == pytest.approx(63.5 - 0.9 * 63.5)
    assert ideal[165] == pytest.approx(63.5 + 0.9 * 63.5)
    assert ideal[96] == pytest.approx(63.5 + 63.5 * 1.8 * (64.25 / 128) - 0.9 * 63.5, rel=1e-6)


def test_ramp_error_and_power_known(tmp_path):
    ideal = ideal_sequence()
    codes = np.round(ideal).astype(int)
    codes[100:108] += 2                     # 2 codes high for one 8-clock window: 3.15% FS
    write_record(tmp_path / "ramp.txt", list(codes), release_edge=rb.RELEASE_EDGE)
    figures, _ = rb.measure(tmp_path, 1.8, 1.2)
    assert figures["err_pctfs"] == pytest.approx(2 / 0.635, abs=0.25)
    # currents of the record: 100 uA from VDD, 5 uA from VREF, plus the 5 uA bias at VDD
    assert figures["power_mw"] == pytest.approx(1.8 * 0.1 + 1.2 * 0.005 + 1.8 * 0.005, rel=1e-3)
    assert figures["peak_code"] == codes[32:160].max()


def test_ramp_error_lower_for_a_tracking_output(tmp_path):
    codes = np.round(ideal_sequence()).astype(int)
    write_record(tmp_path / "ramp.txt", list(codes), release_edge=rb.RELEASE_EDGE)
    figures, lines = rb.measure(tmp_path, 1.8, 1.2, table=True)
    assert figures["err_pctfs"] < 0.5
    assert lines and lines[0].startswith("#")


def test_missing_record_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="can't read"):
        rb.measure(tmp_path, 1.8, 1.2)
