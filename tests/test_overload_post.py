"""Known answers for the overload bench's post (scripts/overload_post.py) on synthetic records."""

import pytest

import dsm_measure as m
import overload_post as op
from records import write_record

# +50% FS reads 63.5 + 31.75 = 95.25
HALF = 95.25


def test_clean_overload(tmp_path):
    codes = [63, 64] * 16 + [127] * 64 + [100, 97] + [95, 96] * 12
    write_record(tmp_path / "overload.txt", codes)
    f = op.measure(tmp_path / "overload.txt", 1.8)
    # samples 113..120 average 95.5: 0.25 code high
    assert f["err_pctfs"] == pytest.approx(0.25 / 0.635, rel=1e-3)
    assert f["folded"] == 0 and f["fold_count"] == 0
    assert f["overload_min_code"] == 127 and f["peak_code"] == 127


def test_folded_overload_is_caught(tmp_path):
    # DR-9's failing case: the code triangles down from the top, then drops below mid-scale
    codes = [63, 64] * 16 + [127, 120, 113, 40, 127, 127] * 10 + [127] * 4 + [95, 96] * 13
    write_record(tmp_path / "overload.txt", codes)
    f = op.measure(tmp_path / "overload.txt", 1.8)
    assert f["folded"] == 1 and f["fold_count"] == 10
    assert f["overload_min_code"] == 40


def test_error_sign_free():
    low = [64] * 96 + [91] * 30
    ideal = [63.5] * 32 + [158.75] * 64 + [HALF] * 30
    assert op.figures(low, ideal)["err_pctfs"] == pytest.approx(4.25 / 0.635, rel=1e-6)
    high = [64] * 96 + [99.5] * 30
    assert op.figures(high, ideal)["err_pctfs"] == pytest.approx(4.25 / 0.635, rel=1e-6)


def test_fold_needs_the_top_first():
    # a fall from 100 to 50 is not a fold of the clamp; from 115 to 50 is
    assert op.fold_count([127] * 40 + [100, 50]) == 0
    assert op.fold_count([127] * 40 + [115, 50]) == 1


def test_short_or_missing_record_fails(tmp_path):
    write_record(tmp_path / "overload.txt", [64] * 100)
    with pytest.raises(m.MeasureError, match="samples"):
        op.measure(tmp_path / "overload.txt", 1.8)
    with pytest.raises(m.MeasureError, match="can't read"):
        op.measure(tmp_path / "none.txt", 1.8)
