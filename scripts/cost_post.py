"""cost deck: what a simulated nanosecond of the whole modulator costs ngspice (DR-29).

Reads $SIGNOFF_DIR/run.log (ngspice's output of benches/cost.sp: the flattened deck from
`listing expand`, then `rusage all`) and cost.txt (CLK and DOUT from the operating point on).

- mosfets: MOSFET instances of the flattened deck (lines "N : m...").
- sec_per_us: the transient analysis time (ngspice's "Transient analysis time", seconds of one
  thread) over the simulated time (the record's span), per microsecond.
- points_per_ns: accepted time points ("Transient timepoints") per simulated ns.
- iterations_per_point: Newton iterations of the transient ("Transient iterations") per time point.
- code_last8: the mean code of the record's last 8 samples (the run did what the circuit does).
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dsm_measure as m  # noqa: E402

T = 62.5e-9
SIGNALS = ["clk", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
FAILED = re.compile(r"Timestep too small|simulation\(s\) aborted|gmin stepping failed|"
                    r"source stepping failed|^\s*Error\b", re.M)
COUNTS = {
    "time_s": "Transient analysis time",
    "points": "Transient timepoints",
    "iterations": "Transient iterations",
}


def read_log(path):
    """The counts of ngspice's rusage and the MOSFET count of the listing, from run.log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise m.MeasureError(f"can't read {path}: {error.strerror}") from None
    bad = FAILED.search(text)
    if bad:
        raise m.MeasureError(f"{path}: the simulation failed ({bad.group(0).strip()})")
    got = {}
    for name, label in COUNTS.items():
        found = re.findall(rf"^{label}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise m.MeasureError(f"{path}: {len(found)} lines of {label!r}, expected 1")
        try:
            got[name] = float(found[0])
        except ValueError:
            raise m.MeasureError(f"{path}: not a number in {found[0]!r}") from None
    got["mosfets"] = len(re.findall(r"^\s*\d+\s*:\s*m\S*\s", text, re.M | re.I))
    if got["mosfets"] == 0:
        raise m.MeasureError(f"{path}: no MOSFET in the listing (was `listing expand` run?)")
    if min(got["time_s"], got["points"], got["iterations"]) <= 0:
        raise m.MeasureError(f"{path}: a count is not positive: {got}")
    return got


def figures(log, span_s, vdd=1.8, time=None, data=None):
    """The cost figures from the log's counts and the simulated span (seconds)."""
    if span_s <= 0:
        raise m.MeasureError(f"simulated span {span_s} s is not positive")
    out = {
        "mosfets": float(log["mosfets"]),
        "sec_per_us": log["time_s"] / (span_s * 1e6),
        "points_per_ns": log["points"] / (span_s * 1e9),
        "iterations_per_point": log["iterations"] / log["points"],
    }
    if time is not None:
        _, codes = m.samples(time, data["clk"], [data[f"d{k}"] for k in range(6, -1, -1)], vdd, T)
        if len(codes) < 8:
            raise m.MeasureError(f"{len(codes)} samples, fewer than 8")
        out["code_last8"] = float(np.mean(codes[-8:]))
    return out


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        log = read_log(folder / "run.log")
        time, data = m.read_wrdata(folder / "cost.txt", SIGNALS)
        for name, value in figures(log, time[-1] - time[0], vdd, time, data).items():
            print(m.format_figure(name, value))
    except m.MeasureError as error:
        sys.exit(f"cost: {error}")


if __name__ == "__main__":
    main()
