"""Known answers for make mc's summary (scripts/mc_post.py) on sample folders written here."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import mc_post  # noqa: E402


def write_samples(root, bench, rows, corner="tt"):
    for n, (seed, figures, post) in enumerate(rows, start=1):
        folder = root / "spec" / bench / f"{corner}_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(f"* run\n.option seed={seed} \n.temp 27\n")
        (folder / "run.log").write_text("".join(f"{k}                 =  {v:.6e}\n" for k, v in figures.items()))
        (folder / "post.log").write_text("".join(f"{k} = {v}\n" for k, v in post.items()))


def test_cco1_offset_statistics_and_seeds(tmp_path):
    rows = [(1, {}, {"df1_khz": 1.0, "k1_mhz_per_ua": 0.6, "cco1_offset_pctfs": 0.1}),
            (2, {}, {"df1_khz": -1.0, "k1_mhz_per_ua": 0.6, "cco1_offset_pctfs": -0.1}),
            (3, {}, {"df1_khz": 2.0, "k1_mhz_per_ua": 0.6, "cco1_offset_pctfs": 0.3})]
    write_samples(tmp_path, "cco1_mm", rows)
    lines = mc_post.summary("cco1_mm", mc_post.samples(tmp_path, "cco1_mm", "tt"), "tt")
    assert lines[1].split()[0] == "1" and lines[3].split()[0] == "3"
    # mean 0.1, sample sigma 0.2: |mean| + 3 sigma = 0.7
    assert lines[-1].startswith("cco1_offset_3sigma_pctfs = 0.7 ")
    assert "worst 0.3 " in [l for l in lines if l.startswith("cco1_offset_pctfs:")][0]


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert mc_post.stats([1.0, -3.0])[0] == pytest.approx(-1.0)
    for order in ([0.2, -0.5], [-0.5, 0.2]):
        rows = [(k, {"df1_khz": 0, "k1_mhz_per_ua": 1, "cco1_offset_pctfs": v}) for k, v in enumerate(order)]
        lines = mc_post.summary("cco1_mm", rows, "tt")
        assert "worst -0.5 " in [l for l in lines if l.startswith("cco1_offset_pctfs:")][0]


def test_gm_residual_is_labelled_and_scaled(tmp_path):
    # 0.0634 uA / 62.344 uA/V = 1.017 mV at VX; / a_vx at tt (0.31812 V/FS) = 0.32% FS
    fig = {"gm1_us": 62.344, "gm2_us": 56.2, "i_o1p_dc_ua": 1.7767, "i_o1n_dc_ua": 1.7133}
    write_samples(tmp_path, "gm", [(7, fig, {}), (8, fig, {})])
    lines = mc_post.summary("gm", mc_post.samples(tmp_path, "gm", "tt"), "tt")
    assert float(lines[1].split()[-1]) == pytest.approx(100 * 0.0634 / 62.344 / 0.31812, rel=1e-3)
    assert "chopped residual" in lines[-1]


def test_missing_samples_or_figures_fail(tmp_path):
    with pytest.raises(mc_post.McError, match="no samples"):
        mc_post.samples(tmp_path, "dac_mm", "tt")
    write_samples(tmp_path, "dac_mm", [(1, {}, {"w15_units": 16, "w16_units": 32, "w17_units": 64,
                                                  "dac_inl_codes": 0.01})])
    with pytest.raises(mc_post.McError, match="no figure dac_dnl_codes"):
        mc_post.samples(tmp_path, "dac_mm", "tt")
