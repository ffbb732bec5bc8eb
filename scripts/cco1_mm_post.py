"""cco1's ring-pair offset referred to the input, from the cco1_mm bench (DR-11, DR-25).

Reads $SIGNOFF_DIR/cco1_mm.txt (f1_mhz, df1_khz, k1_mhz_per_ua, as the deck's `echo` wrote them) and
refers the rings' frequency difference to the input:
    offset = Df1 / (K1 · gm1) / a_vx        in full scales (printed in % FS, signed)
with K1 from this run (MHz per uA of O1P - O1N current), gm1 (gm's O1 gain, uA/V at VX) and a_vx
(V at VX per full scale of input) from the loop model's table of the corner ($SIGNOFF_CORNER).
The limit is 0.25% FS at 3 sigma over the samples (DR-11); this post prints one sample's figures.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import thinring_model as tm  # noqa: E402

KEYS = ("f1_mhz", "df1_khz", "k1_mhz_per_ua")


class PostError(Exception):
    pass


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"missing bench output {path}")
    values = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            continue
        try:
            if len(parts) != 2 or parts[0] not in KEYS:
                raise ValueError
            values[parts[0]] = float(parts[1])
        except ValueError:
            raise PostError(f"{path} line {n}: garbled: {line.strip()[:60]!r}") from None
    missing = [k for k in KEYS if k not in values or not math.isfinite(values[k])]
    if missing:
        raise PostError(f"{path}: no value for {', '.join(missing)}")
    return values


def offset_pctfs(df1_khz, k1_mhz_per_ua, gm1_ua_per_v, a_vx):
    """Input-referred offset in % FS of a ring-pair frequency difference (signed)."""
    if k1_mhz_per_ua <= 0 or gm1_ua_per_v <= 0 or a_vx <= 0:
        raise PostError(f"K1 {k1_mhz_per_ua:.4g} MHz/uA, gm1 {gm1_ua_per_v:.4g} uA/V and a_vx "
                        f"{a_vx:.4g} V/FS must be positive")
    i_ua = df1_khz * 1e-3 / k1_mhz_per_ua        # equivalent O1 difference current
    v_x = i_ua / gm1_ua_per_v                     # V at gm's input
    return 100.0 * v_x / a_vx


def figures(values, corner):
    if corner not in tm.CORNERS:
        raise PostError(f"no block numbers for corner {corner!r} in the loop model's table")
    b = tm.CORNERS[corner]
    if b.get("gm1") is None or b.get("a_vx") is None:
        raise PostError(f"the loop model's table has no gm1 or a_vx at {corner}")
    return {
        "f1_mhz": values["f1_mhz"],
        "k1_mhz_per_ua": values["k1_mhz_per_ua"],
        "df1_khz": values["df1_khz"],
        "cco1_offset_pctfs": offset_pctfs(values["df1_khz"], values["k1_mhz_per_ua"], b["gm1"], b["a_vx"]),
    }


def main():
    try:
        folder, corner = os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"cco1_mm: {missing} is not set: this post runs under signoff")
    try:
        result = figures(read_values(Path(folder) / "cco1_mm.txt"), corner)
    except PostError as error:
        sys.exit(f"cco1_mm: {error}")
    print(f"# cco1 pair offset referred to the input (limit 0.25% FS at 3 sigma); seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
