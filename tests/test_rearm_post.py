"""Known answers for the epd_rearm bench's post (scripts/rearm_post.py).

tests/cases/rearm_known/ and rearm_swapped/ (written by tests/cases/rearm_make.py) hold four cases:
no event; an event with a second one 1.4 ns of ev low later; a crossing and reversal served with
0.5 ns of ev low; a crossing and reversal left unserved (ev stuck high, Q5 differs from lead).
"""

import shutil

import pytest

import rearm_post as rp

CASES = rp.Path(__file__).parent / "cases"


@pytest.mark.parametrize("record", ["rearm_known", "rearm_swapped"])
def test_known_record_either_order(record):
    """The narrowest ev low (0.5 ns, not the 1.4 ns of the other case) whichever case comes first."""
    figures, lines = rp.measure(CASES / record, 1.8)
    assert figures["rearm_cases"] == 4
    assert figures["rearm_q5_mismatch"] == 1
    assert figures["rearm_ev_low_pulses"] == 2
    assert figures["rearm_short_ev_lows"] == 1
    assert figures["rearm_min_ev_low_ns"] == pytest.approx(0.5, abs=0.01)
    assert "(differ)" in lines[3] and "(differ)" not in "".join(lines[:3])


def test_case_lines_carry_the_edge_order():
    """eps is tb0's edge less ta0's: its sign tells which ring moved first."""
    _, lines = rp.measure(CASES / "rearm_known", 1.8)
    assert "eps +0.200 ns" in lines[0] and "eps -0.200 ns" in lines[1]
    assert "lead changed 2 times" in lines[2] and "narrowest ev low 0.50 ns" in lines[2]


def test_low_times_of_a_pulse_train():
    """Two pulses 0.6 ns apart: one low time of 0.6 ns; the lows before the first and after the
    last pulse are not whole and are not counted."""
    time = [0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 2.6e-9, 2.7e-9, 4e-9, 4.1e-9, 6e-9]
    wave = [0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0]
    widths = rp.low_times(rp.np.array(time), rp.np.array(wave), 1.8, 0.0, 6e-9)
    assert widths == [pytest.approx(0.6e-9, rel=1e-6)]


def test_missing_signal_fails(tmp_path):
    shutil.copytree(CASES / "rearm_known", tmp_path / "run")
    lines = (tmp_path / "run" / "rearm.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:-1]) for line in lines]          # drop the last column, xdut.ev
    (tmp_path / "run" / "rearm.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(rp.MeasureError, match="no xdut.ev"):
        rp.measure(tmp_path / "run", 1.8)


def test_garbled_and_missing_record_fail(tmp_path):
    shutil.copytree(CASES / "rearm_known", tmp_path / "run")
    path = tmp_path / "run" / "rearm.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(rp.MeasureError, match="not a number"):
        rp.measure(tmp_path / "run", 1.8)
    with pytest.raises(rp.MeasureError, match="can't read"):
        rp.measure(tmp_path / "nothing", 1.8)


def test_case_too_short_fails(tmp_path):
    """A record that ends before lead's last change has settled for 10 ns is not judged."""
    shutil.copytree(CASES / "rearm_known", tmp_path / "run")
    path = tmp_path / "run" / "rearm.txt"
    lines = path.read_text().splitlines()
    stop = 10e-9 + 5 * 62.5e-9 + 20e-9        # case D's release + 20 ns: its lead fell at + 15.7
    kept = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < stop]
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(rp.MeasureError, match="less than 10 ns"):
        rp.measure(tmp_path / "run", 1.8)
