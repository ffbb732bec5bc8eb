"""Known answers for the cost deck's post (scripts/cost_post.py) on synthetic ngspice logs."""

import pytest

import cost_post as cp
import dsm_measure as m

LOG = """Circuit: * cost
     4 : m.xdut.x1.m1 b a 0 0 nm w=1u l=1u
     5 : m.xdut.x1.m2 b a vdd vdd pm w=1u l=1u
     6 : c.xdut.c1 b 0 1f
     7 : M.xdut.x2.m1 c b 0 0 nm w=1u l=1u
Transient iterations = 8800
Transient timepoints = 2000
Transient analysis time = 250.0
"""


def test_known_answer(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    log = cp.read_log(tmp_path / "run.log")
    assert log["mosfets"] == 3                       # the capacitor line is not a MOSFET
    # 250 s over 500 ns simulated: 500 s per us; 2000 points in 500 ns: 4 a ns; 4.4 iterations a point
    got = cp.figures(log, 500e-9)
    assert got["sec_per_us"] == pytest.approx(500.0)
    assert got["points_per_ns"] == pytest.approx(4.0)
    assert got["iterations_per_point"] == pytest.approx(4.4)


def test_longer_span_costs_less_per_us(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    log = cp.read_log(tmp_path / "run.log")
    assert cp.figures(log, 1e-6)["sec_per_us"] == pytest.approx(250.0)


@pytest.mark.parametrize("drop", ["Transient timepoints", "Transient analysis time", "Transient iterations"])
def test_missing_count_fails(tmp_path, drop):
    (tmp_path / "run.log").write_text("\n".join(line for line in LOG.splitlines() if not line.startswith(drop)))
    with pytest.raises(m.MeasureError, match=drop):
        cp.read_log(tmp_path / "run.log")


def test_garbled_count_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG.replace("= 2000", "= lots"))
    with pytest.raises(m.MeasureError, match="not a number"):
        cp.read_log(tmp_path / "run.log")


def test_failed_run_fails(tmp_path):
    (tmp_path / "run.log").write_text(LOG + "doAnalyses: Timestep too small\n")
    with pytest.raises(m.MeasureError, match="failed"):
        cp.read_log(tmp_path / "run.log")


def test_no_listing_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n".join(line for line in LOG.splitlines() if " : " not in line))
    with pytest.raises(m.MeasureError, match="MOSFET"):
        cp.read_log(tmp_path / "run.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(m.MeasureError, match="can't read"):
        cp.read_log(tmp_path / "run.log")
