"""make mc's summary: each mismatch sample's figures with its seed, then mean, sigma and |mean| + 3 sigma.

    python3 scripts/mc_post.py BENCH FOLDER [--corner tt]

reads FOLDER/spec/BENCH/CORNER_sample_N/ as `signoff sim ... --samples N --out FOLDER` leaves it:
run.sp (its `.option seed=`), run.log and post.log (figure lines "name = value"). Per bench:
  cco      fa_mhz, fb_mhz, mismatch_pct; |mean| + 3 sigma of mismatch_pct against 3%
  cco1_mm  df1_khz, k1_mhz_per_ua, cco1_offset_pctfs; |mean| + 3 sigma against 0.25% FS (DR-11)
  gm       gm1_us, gm2_us, and the O1 offset at vd = 0 referred to the input,
           (I(O1P) - I(O1N)) / gm1 / a_vx: a chopped residual (CH is held in the bench; in the loop
           the demodulator removes it), not the offset that DR-11 limits
  dac_mm   w15..w17_units, dac_inl_codes, dac_dnl_codes; the worst INL and DNL over the samples
A sample without its figures, or a folder without samples, fails with a message.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thinring_model as tm  # noqa: E402

FIGURES = {
    "cco": ["fa_mhz", "fb_mhz", "mismatch_pct"],
    "cco1_mm": ["df1_khz", "k1_mhz_per_ua", "cco1_offset_pctfs"],
    "gm": ["gm1_us", "gm2_us", "i_o1p_dc_ua", "i_o1n_dc_ua"],
    "dac_mm": ["w15_units", "w16_units", "w17_units", "dac_inl_codes", "dac_dnl_codes"],
}
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")


class McError(Exception):
    pass


def read_figures(folder):
    """name -> value from run.log and post.log of one sample (the last value of a name wins)."""
    values = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                found = LINE.match(line)
                if found:
                    try:
                        values[found.group(1)] = float(found.group(2))
                    except ValueError:
                        pass
    return values


def read_seed(folder):
    path = folder / "run.sp"
    found = re.search(r"^\.option\s+seed\s*=\s*(\d+)", path.read_text(), re.M) if path.is_file() else None
    if not found:
        raise McError(f"{path}: no .option seed line")
    return int(found.group(1))


def samples(root, bench, corner):
    base = Path(root) / "spec" / bench
    folders = sorted(base.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not folders:
        raise McError(f"no samples of {bench} at {corner} under {base}")
    rows = []
    for folder in folders:
        values = read_figures(folder)
        missing = [n for n in FIGURES[bench] if n not in values or not math.isfinite(values[n])]
        if missing:
            raise McError(f"{folder}: no figure {', '.join(missing)} (did the run fail?)")
        rows.append((read_seed(folder), values))
    return rows


def stats(values):
    v = np.asarray(values, float)
    sigma = float(np.std(v, ddof=1)) if v.size > 1 else 0.0
    return float(np.mean(v)), sigma, abs(float(np.mean(v))) + 3 * sigma


def derived(bench, values, corner):
    if bench == "gm":
        b = tm.CORNERS[corner]
        offset_v = (values["i_o1p_dc_ua"] - values["i_o1n_dc_ua"]) / values["gm1_us"]
        return {"gm1_offset_residual_pctfs": 100.0 * offset_v / b["a_vx"]}
    return {}


def summary(bench, rows, corner):
    """Lines of the summary: one per sample, then the statistics."""
    names = FIGURES[bench] + list(derived(bench, rows[0][1], corner))
    lines = ["# seed  " + "  ".join(names)]
    table = []
    for seed, values in rows:
        values = {**values, **derived(bench, values, corner)}
        table.append([values[n] for n in names])
        lines.append(f"{seed:6d}  " + "  ".join(f"{values[n]:.5g}" for n in names))
    table = np.array(table)
    for k, name in enumerate(names):
        mean, sigma, three = stats(table[:, k])
        lines.append(f"{name}: mean {mean:.5g}, sigma {sigma:.4g}, |mean| + 3 sigma {three:.4g}, "
                     f"worst {table[np.argmax(np.abs(table[:, k])), k]:.5g} ({len(rows)} samples)")
    if bench == "cco":
        lines.append(f"ring_mismatch_pct (|mean| + 3 sigma) = {stats(table[:, 2])[2]:.4g}   limit 3")
    elif bench == "cco1_mm":
        lines.append(f"cco1_offset_3sigma_pctfs = {stats(table[:, 2])[2]:.4g}   limit 0.25 (DR-11)")
    elif bench == "gm":
        lines.append(f"gm1_offset_residual_3sigma_pctfs = {stats(table[:, -1])[2]:.4g}   "
                     "a chopped residual: the demodulator removes it in the loop (not DR-11's offset)")
    elif bench == "dac_mm":
        lines.append(f"dac_inl_codes (worst) = {np.max(table[:, 3]):.4g}   dac_dnl_codes (worst) = {np.max(table[:, 4]):.4g}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    try:
        for line in summary(args.bench, samples(args.folder, args.bench, args.corner), args.corner):
            print(line)
    except McError as error:
        sys.exit(f"mc_post: {error}")


if __name__ == "__main__":
    main()
