"""Known answers for scripts/compare_runs.py on small code sequences in tests/cases/epd_cmp_*.csv."""

import pytest

import compare_runs as cr

CASES = cr.__file__.replace("scripts/compare_runs.py", "tests/cases/")


def run(a, b):
    return cr.compare(cr.read_codes(CASES + a), cr.read_codes(CASES + b))


def test_identical_runs_are_same():
    figures = run("epd_cmp_ref.csv", "epd_cmp_ref.csv")
    assert figures["samples"] == 22
    assert (figures["worst_sample_diff"], figures["worst_avg8_diff"], figures["same"]) == (0, 0.0, 1)


def test_one_code_is_within_tolerance_but_not_its_average():
    # one sample 1 code high moves every 8-sample average that holds it by 1/8 code
    figures = run("epd_cmp_ref.csv", "epd_cmp_one.csv")
    assert figures["worst_sample_diff"] == 1
    assert figures["worst_avg8_diff"] == pytest.approx(0.125)
    assert figures["same"] == 0


@pytest.mark.parametrize("order", [("epd_cmp_ref.csv", "epd_cmp_late.csv"), ("epd_cmp_late.csv", "epd_cmp_ref.csv")])
def test_late_clock_in_one_run_either_order(order):
    figures = run(*order)
    assert figures["worst_sample_diff"] == 3
    assert figures["worst_avg8_diff"] == pytest.approx(3 / 8)
    assert sorted([figures["late_clocks_a"], figures["late_clocks_b"]]) == [0, 1]
    assert figures["same"] == 0


def test_offset_run_scaled_average():
    # continuous samples 4..11 one code high: the last 8-sample average is a whole code off
    figures = run("epd_cmp_ref.csv", "epd_cmp_offset.csv")
    assert figures["worst_sample_diff"] == 1
    assert figures["worst_avg8_diff"] == pytest.approx(1.0)


def test_other_samples_fail():
    with pytest.raises(cr.CompareError, match="other samples"):
        run("epd_cmp_ref.csv", "epd_cmp_short.csv")


def test_garbled_fails():
    with pytest.raises(cr.CompareError, match="not a whole number"):
        cr.read_codes(CASES + "epd_cmp_garbled.csv")


def test_missing_fails():
    with pytest.raises(cr.CompareError, match="can't read"):
        cr.read_codes(CASES + "epd_cmp_nothing_here.csv")


def test_main_prints(capsys):
    cr.main(["compare_runs.py", CASES + "epd_cmp_ref.csv", CASES + "epd_cmp_one.csv"])
    out = capsys.readouterr().out
    assert "worst_sample_diff = 1\n" in out and "same = 0\n" in out
