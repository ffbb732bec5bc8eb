"""Known answers for the epd bench's post (scripts/epd_post.py).

tests/cases/epd_known/ holds five synthetic cases (written by tests/cases/epd_make.py): rings at a
constant frequency difference each, DOUT carrying the ideal code but for a planted late clock
(case "gated", 3 codes high) and a planted slip (case "reversal", 20 codes low), and clock nets
with pulses of known width.
"""

import shutil

import numpy as np
import pytest

import epd_post as ep

KNOWN = ep.Path(__file__).parent / "cases" / "epd_known"


def test_known_record():
    figures, rows = ep.measure(KNOWN, 1.8)
    assert figures["samples"] == 30
    assert (figures["slips"], figures["late_clocks"], figures["worst_off_codes"]) == (1, 1, 20)
    assert figures["slips_reversal"] == 1 and figures["late_clocks_gated"] == 1
    assert figures["slips_continuous"] == figures["slips_sweep"] == figures["late_clocks_dither"] == 0
    assert figures["df_max_mhz"] == pytest.approx(4.0, rel=0.01)
    # 0.5 MHz from the rings' start (20 ns) to the last sample (5 clocks + 1.5 ns), in codes
    assert figures["dither_pp_codes"] == pytest.approx(32 * 0.5e6 * (5 * 62.5e-9 + 1.5e-9 - 20e-9), rel=1e-4)
    assert figures["min_pulse_ev_ns"] == pytest.approx(0.7, abs=0.01)    # the 0.3 ns pulse is in reset
    assert figures["min_pulse_clk_ns"] == pytest.approx(31.25, abs=0.01)
    sweep = [row for row in rows if row[0] == "sweep"]
    assert [row[5] for row in sweep[:3]] == [64, 55, 43]                 # -6 MHz: down 8 codes a clock


def test_swapped_rings_slip(tmp_path):
    """Ring B's edges read as ring A's turn the phase's sign: the codes no longer match."""
    shutil.copytree(KNOWN, tmp_path / "run")
    lines = (tmp_path / "run" / "epd.txt").read_text().splitlines()
    head = lines[0].split()
    a, b = head.index("ta0"), head.index("tb0")
    out = [lines[0]]
    for line in lines[1:]:
        words = line.split()
        words[a], words[b] = words[b], words[a]
        out.append(" ".join(words))
    (tmp_path / "run" / "epd.txt").write_text("\n".join(out) + "\n")
    figures, _ = ep.measure(tmp_path / "run", 1.8)
    assert figures["slips"] >= 10


def test_implied_codes_scale_sign_and_clamp():
    phase = [0.0, 0.5, -0.5, 1 / 32 - 1e-6, -1e-6, 2.1, -2.1]
    assert list(ep.implied_codes(phase)) == [64, 80, 48, 64, 63, 127, 0]


@pytest.mark.parametrize("codes", [[64, 70, 100], [100, 70, 64]])
def test_classify_either_order(codes):
    assert ep.classify(codes, [64, 64, 64]) == (1, 1, 36)


def test_one_code_off_is_neither_late_nor_slip():
    assert ep.classify([64, 63, 65], [64, 64, 64]) == (0, 0, 1)


@pytest.mark.parametrize("widths", [(2e-9, 0.5e-9), (0.5e-9, 2e-9)])
def test_min_pulse_either_order(widths):
    time = np.array([0, 10, 10.1, 10.1 + widths[0] * 1e9, 10.2 + widths[0] * 1e9, 20, 20.1,
                     20.1 + widths[1] * 1e9, 20.2 + widths[1] * 1e9, 30]) * 1e-9
    wave = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    # a pulse of width w between its ramps' mid-points is w + 0.1 ns at VDD/2
    assert ep.min_pulse(time, wave, 1.8, [(0, 30e-9)]) == pytest.approx(0.6e-9, rel=1e-6)


def test_cycle_count_half_cycle_per_edge():
    edges = [10e-9, 60e-9, 110e-9]
    assert list(ep.cycle_count(edges, [0, 10e-9, 35e-9, 110e-9])) == pytest.approx([0, 0, 0.25, 1.0])


def test_missing_record_fails(tmp_path):
    with pytest.raises(ep.MeasureError, match="can't read"):
        ep.measure(tmp_path, 1.8)


def test_garbled_record_fails():
    with pytest.raises(ep.MeasureError, match="not a number"):
        ep.read_table(ep.Path(__file__).parent / "cases" / "epd_garbled.txt")


def test_record_without_header_fails(tmp_path):
    lines = (KNOWN / "epd.txt").read_text().splitlines()
    (tmp_path / "epd.txt").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(ep.MeasureError, match="no header"):
        ep.read_table(tmp_path / "epd.txt")


def test_short_record_fails(tmp_path):
    """A record that stops in the third case has too few reset releases."""
    shutil.copytree(KNOWN, tmp_path / "run")
    lines = (tmp_path / "run" / "epd.txt").read_text().splitlines()
    keep = [line for line in lines[1:] if float(line.split()[0]) < 1.4e-6]
    (tmp_path / "run" / "epd.txt").write_text("\n".join([lines[0]] + keep) + "\n")
    with pytest.raises(ep.MeasureError, match="reset releases"):
        ep.measure(tmp_path / "run", 1.8)


def test_clock_net_that_never_toggles_fails(tmp_path):
    shutil.copytree(KNOWN, tmp_path / "run")
    lines = (tmp_path / "run" / "epd_clocks.txt").read_text().splitlines()
    out = [lines[0] + " xdut.dead"] + [line + " 0" for line in lines[1:]]
    (tmp_path / "run" / "epd_clocks.txt").write_text("\n".join(out) + "\n")
    with pytest.raises(ep.MeasureError, match="xdut.dead .*never toggles"):
        ep.measure(tmp_path / "run", 1.8)


def test_main_prints_figures_and_samples(tmp_path, monkeypatch, capsys):
    shutil.copytree(KNOWN, tmp_path / "run")
    (tmp_path / "run" / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    ep.main()
    out = capsys.readouterr().out
    assert "slips = 1\n" in out and "wall_s = 12.5" in out
    assert "note: narrowest pulse on xdut.ev: high from 842.60 ns, case gated" in out
    assert (tmp_path / "run" / "epd_samples.csv").read_text().startswith("case,sample,edge_s,code,phase_code,implied")


def test_main_without_analysis_time_fails(tmp_path, monkeypatch):
    shutil.copytree(KNOWN, tmp_path / "run")
    (tmp_path / "run" / "run.log").write_text("the run stopped\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit, match="no analysis time"):
        ep.main()


def test_main_without_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="under signoff"):
        ep.main()
