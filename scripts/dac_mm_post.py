"""The capacitor DAC's line weights, INL and DNL in codes, from the dac_mm bench (make mc, DR-25).

Reads $SIGNOFF_DIR/dac_mm.txt: one row "line K QP QN" for each of the 18 lines, the charge (C) that
flowed into the held summing nodes VXP and VXN when line K switched high (|Q| = C_line · VREF a side).
A line's weight is the mean of its two sides' |Q|, in units of the mean unary line (lines 0..14).
The code's DAC value is 64·Q7 + 32·Q6 + 16·Q5 + ΣU (block contracts, "The code"): the ΣU unary lines
that are on form a run that starts anywhere in the ring, so each code's level is taken for every
start of the run. INL: level / LSB - code with LSB = level(127) / 127 (end-point line; level(0) = 0);
DNL: step / LSB - 1; both the worst over codes and run starts, in codes.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

IDEAL = np.array([1.0] * 15 + [16.0, 32.0, 64.0])


class PostError(Exception):
    pass


def read_charges(path):
    path = Path(path)
    if not path.is_file():
        raise PostError(f"missing bench output {path}")
    q = {}
    for n, line in enumerate(path.read_text().splitlines(), start=1):
        parts = line.split()
        if not parts or parts[0].startswith("#"):
            continue
        try:
            if len(parts) != 4 or parts[0] != "line":
                raise ValueError
            k, qp, qn = int(parts[1]), float(parts[2]), float(parts[3])
            if not (0 <= k < 18 and math.isfinite(qp) and math.isfinite(qn)):
                raise ValueError
        except ValueError:
            raise PostError(f"{path} line {n}: garbled: {line.strip()[:60]!r}") from None
        q[k] = (abs(qp), abs(qn))
    missing = [k for k in range(18) if k not in q]
    if missing:
        raise PostError(f"{path}: no charge for lines {missing}")
    return np.array([q[k] for k in range(18)])


def weights(charges):
    """Line weights in units of the mean unary line, from the (|QP|, |QN|) rows."""
    w = np.asarray(charges, float).mean(axis=1)
    unit = w[:15].mean()
    if unit <= 0:
        raise PostError("the unary lines carry no charge")
    return w / unit


def level(w, code, start):
    """DAC value of `code` with its unary run starting at line `start`."""
    cnt, s = divmod(code, 16)
    q5, q6, q7 = cnt & 1, (cnt >> 1) & 1, (cnt >> 2) & 1
    run = sum(w[(start + i) % 15] for i in range(s))
    return run + q5 * w[15] + q6 * w[16] + q7 * w[17]


def inl_dnl(w):
    """(worst |INL|, worst |DNL|) in codes over all codes and unary run starts."""
    lsb = level(w, 127, 0) / 127.0
    inl = dnl = 0.0
    for start in range(15):
        lv = np.array([level(w, c, start) for c in range(128)]) / lsb
        inl = max(inl, float(np.max(np.abs(lv - np.arange(128)))))
        dnl = max(dnl, float(np.max(np.abs(np.diff(lv) - 1.0))))
    return inl, dnl


def figures(charges):
    w = weights(charges)
    inl, dnl = inl_dnl(w)
    out = {f"w{k}_units": float(w[k]) for k in range(18)}
    out["unary_spread_pct"] = 100.0 * float(w[:15].max() - w[:15].min())
    out["dac_inl_codes"] = inl
    out["dac_dnl_codes"] = dnl
    return out


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"dac_mm: {missing} is not set: this post runs under signoff")
    try:
        result = figures(read_charges(Path(folder) / "dac_mm.txt"))
    except PostError as error:
        sys.exit(f"dac_mm: {error}")
    print(f"# capacitor DAC, line weights in unary units, INL and DNL in codes; seed {os.environ.get('SIGNOFF_SEED', 'none')}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
