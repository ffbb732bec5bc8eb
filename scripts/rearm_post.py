"""Figures of the epd_rearm bench (benches/epd_rearm.sp): the count's event after a crossing
and a reversal of lead (design review DR-34, DR-15).

The deck writes rearm.txt (clk, rst_n, ta0, tb0, xdut.lead, xdut.q5, xdut.ev) with a header of
vector names. A case runs from the first rising CLK edge after RST_N rises to RST_N's next fall
(or the record's end). In each case, levels at VDD/2:

  eps          tb0's rising edge less ta0's (ns): the order of the two rings' tap edges
  lead_changes how often lead changed in the case
  q5 == lead   10 ns after lead's last change (or at the case's end if lead never changed):
               the count has served every request
  ev low       the narrowest low time of ev between two of its pulses inside the case (DR-15:
               at least 1.1 ns, three times the count flop's minimum pulse at ss_1v71_m40)

Figures: rearm_cases, rearm_q5_mismatch (cases where Q5 differs from lead at the check),
rearm_ev_low_pulses (low times of ev between two pulses, all cases), rearm_short_ev_lows (those
under 1.1 ns), rearm_min_ev_low_ns (the narrowest; printed only if there is one), and a line a
case.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from epd_post import MeasureError, case_spans, crossings, read_table

SIGNALS = ["clk", "rst_n", "ta0", "tb0", "xdut.lead", "xdut.q5", "xdut.ev"]
SETTLE = 10e-9          # Q5 must equal lead this long after lead's last change (DR-34)
EV_LOW_MIN = 1.1e-9     # DR-15: 3 x the count flop's minimum pulse at ss_1v71_m40


def level(time, wave, t, vdd):
    """The logic level (0 or 1) of wave at time t."""
    return int(np.interp(t, time, wave) > vdd / 2)


def low_times(time, wave, vdd, start, end):
    """Widths (s) of the low times of wave between a fall and the next rise, both inside (start, end)."""
    t, up = crossings(time, wave, vdd / 2)
    inside = (t > start) & (t < end)
    t, up = t[inside], up[inside]
    widths = []
    for k in range(len(t) - 1):
        if not up[k] and up[k + 1]:
            widths.append(float(t[k + 1] - t[k]))
    return widths


def measure_case(data, vdd, span):
    """One case: {eps_ns, lead_changes, q5, lead, match, ev_lows} over span (release edge, end)."""
    time = data["time"]
    start, end = span
    ta, ta_up = crossings(time, data["ta0"], vdd / 2)
    tb, tb_up = crossings(time, data["tb0"], vdd / 2)
    ta = ta[ta_up & (ta > start) & (ta < end)]
    tb = tb[tb_up & (tb > start) & (tb < end)]
    if ta.size != 1 or tb.size != 1:
        raise MeasureError(f"the case from {start * 1e9:.1f} ns has {ta.size} and {tb.size} rising "
                           "edges of ta0 and tb0, not one each")
    lt, _ = crossings(time, data["xdut.lead"], vdd / 2)
    lt = lt[(lt > start) & (lt < end)]
    check = (lt[-1] if lt.size else min(ta[0], tb[0])) + SETTLE
    if check > end:
        raise MeasureError(f"the case from {start * 1e9:.1f} ns ends less than "
                           f"{SETTLE * 1e9:.0f} ns after lead's last change")
    q5, lead = level(time, data["xdut.q5"], check, vdd), level(time, data["xdut.lead"], check, vdd)
    return {
        "eps_ns": float(tb[0] - ta[0]) * 1e9,
        "lead_changes": int(lt.size),
        "q5": q5,
        "lead": lead,
        "match": q5 == lead,
        "ev_lows": low_times(time, data["xdut.ev"], vdd, start, end),
    }


def measure(folder, vdd):
    """(figures, case lines) of the record rearm.txt in folder."""
    data = read_table(Path(folder) / "rearm.txt")
    missing = [name for name in SIGNALS if name not in data]
    if missing:
        raise MeasureError(f"rearm.txt has no {', '.join(missing)}")
    spans = case_spans(data["time"], data["rst_n"], data["clk"], vdd)
    if not spans:
        raise MeasureError("rearm.txt has no case (no release of RST_N followed by a CLK edge)")
    cases = [measure_case(data, vdd, span) for span in spans]
    lows = [width for case in cases for width in case["ev_lows"]]
    figures = {
        "rearm_cases": len(cases),
        "rearm_q5_mismatch": sum(not case["match"] for case in cases),
        "rearm_ev_low_pulses": len(lows),
        "rearm_short_ev_lows": sum(width < EV_LOW_MIN for width in lows),
    }
    if lows:
        figures["rearm_min_ev_low_ns"] = min(lows) * 1e9
    lines = []
    for number, case in enumerate(cases):
        narrowest = f"{min(case['ev_lows']) * 1e9:.2f} ns" if case["ev_lows"] else "none"
        lines.append(f"note: case {number}: eps {case['eps_ns']:+.3f} ns, lead changed "
                     f"{case['lead_changes']} times, Q5 {case['q5']} lead {case['lead']}"
                     f"{'' if case['match'] else ' (differ)'}, narrowest ev low {narrowest}")
    return figures, lines


def main():
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"rearm: {missing} is not set: this post runs under signoff")
    try:
        figures, lines = measure(folder, vdd)
    except MeasureError as error:
        sys.exit(f"rearm: {error}")
    for name, value in figures.items():
        if not math.isfinite(value):
            sys.exit(f"rearm: {name} has no value")
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
