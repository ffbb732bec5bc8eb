"""Known answers for the mismatch posts of make mc (scripts/cco1_mm_post.py, scripts/dac_mm_post.py)."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import cco1_mm_post as cco1  # noqa: E402
import dac_mm_post as dac  # noqa: E402


def test_cco1_offset_known_answer_and_sign():
    # 10 kHz / 0.5 MHz/uA = 20 nA; / 50 uA/V = 0.4 mV at VX; / 0.4 V per FS = 0.1% FS.
    assert cco1.offset_pctfs(10.0, 0.5, 50.0, 0.4) == pytest.approx(0.1)
    assert cco1.offset_pctfs(-10.0, 0.5, 50.0, 0.4) == pytest.approx(-0.1)
    assert cco1.offset_pctfs(10.0, 0.25, 50.0, 0.4) == pytest.approx(0.2)


def test_cco1_reads_the_bench_file():
    values = cco1.read_values(CASES / "cco1_mm_tt.txt")
    assert values == {"f1_mhz": 1.0, "df1_khz": 10.0, "k1_mhz_per_ua": 0.5}


@pytest.mark.parametrize("name, message", [("cco1_mm_garbled.txt", "garbled"),
                                           ("cco1_mm_short.txt", "no value for df1_khz"),
                                           ("no_such_file.txt", "missing bench output")])
def test_cco1_bad_input_fails_clearly(name, message):
    with pytest.raises(cco1.PostError, match=message):
        cco1.read_values(CASES / name)


def test_cco1_gain_must_be_positive():
    with pytest.raises(cco1.PostError, match="must be positive"):
        cco1.offset_pctfs(10.0, -0.5, 50.0, 0.4)


def test_dac_ideal_weights_have_no_error():
    f = dac.figures(dac.read_charges(CASES / "dac_mm_ideal.txt"))
    assert f["w17_units"] == pytest.approx(64) and f["w15_units"] == pytest.approx(16)
    assert f["dac_inl_codes"] == pytest.approx(0, abs=1e-9) and f["dac_dnl_codes"] == pytest.approx(0, abs=1e-9)


def test_dac_heavy_msb():
    # line 17 at 65 units: LSB = 128/127 units; codes 63 and 64 are off by -/+ 63/128 code,
    # the 63 -> 64 step is 2 units: DNL 2*127/128 - 1.
    f = dac.figures(dac.read_charges(CASES / "dac_mm_q7_heavy.txt"))
    assert f["w17_units"] == pytest.approx(65)
    assert f["dac_inl_codes"] == pytest.approx(63 / 128)
    assert f["dac_dnl_codes"] == pytest.approx(2 * 127 / 128 - 1)


def test_dac_heavy_unary_line_in_every_run_position():
    # unary line 3 at 1.5 units: worst INL where the run is that line alone, worst DNL at the
    # 15 -> 16 carry (half a unit of step); the unary unit is the mean of the 15 lines.
    f = dac.figures(dac.read_charges(CASES / "dac_mm_unary3_heavy.txt"))
    assert f["w3_units"] == pytest.approx(1.5 / (15.5 / 15))
    assert f["dac_inl_codes"] == pytest.approx(1.5 * 127 / 127.5 - 1)
    assert f["dac_dnl_codes"] == pytest.approx(1 - 0.5 * 127 / 127.5)


@pytest.mark.parametrize("name, message", [("dac_mm_garbled.txt", "garbled"),
                                           ("no_such_file.txt", "missing bench output")])
def test_dac_bad_input_fails_clearly(name, message):
    with pytest.raises(dac.PostError, match=message):
        dac.read_charges(CASES / name)


def test_dac_missing_line_fails(tmp_path):
    p = tmp_path / "dac_mm.txt"
    p.write_text("".join(f"line {k} 1e-14 1e-14\n" for k in range(17)))
    with pytest.raises(dac.PostError, match=r"no charge for lines \[17\]"):
        dac.read_charges(p)
