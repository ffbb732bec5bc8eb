"""Writes the epd_rearm post's known-answer records (tests/cases/rearm_known/ and rearm_swapped/):
run once, from the project root.

Four cases released at CLK edges R = 10 ns + (k + 2) * 62.5 ns, RST_N low from R - 25 to R - 15 ns
(as benches/epd_rearm.sp does), ta0 rising at R + 10 ns and tb0 eps later; lead, Q5 and ev drawn
as the detector would answer:
  A  eps +0.20 ns: lead stays 0, no event
  B  eps -0.20 ns: lead rises, one event and a second one 1.4 ns after it (ev low 1.4 ns), Q5
     follows: match
  C  eps +0.05 ns: lead rises and falls 1.2 ns later; ev low 0.5 ns between its two pulses; Q5
     rises and falls back: match
  D  eps -0.05 ns: lead rises and falls 1.2 ns later; ev stays high to the case's end, Q5 stays 1:
     Q5 differs from lead
rearm_known holds A B C D, rearm_swapped A C B D (the narrowest ev low in the other case first).
Every edge is 0.1 ns long; the record holds the waves' corners only.
"""

from pathlib import Path

import numpy as np

VDD, T, TCLK0, EDGE = 1.8, 62.5e-9, 10e-9, 0.1e-9
NS = 1e-9


def case_events(kind, r):
    """(eps, lead changes, Q5 changes, ev changes) of one case released at r: lists of times."""
    if kind == "A":
        return 0.20 * NS, [], [], []
    if kind == "B":
        return -0.20 * NS, [r + 14.5 * NS], [r + 15.1 * NS, r + 19.3 * NS, r + 20.0 * NS], \
            [r + 14.7 * NS, r + 16.7 * NS, r + 18.1 * NS, r + 19.0 * NS]
    if kind == "C":
        return 0.05 * NS, [r + 14.5 * NS, r + 15.7 * NS], [r + 15.1 * NS, r + 17.0 * NS], \
            [r + 14.7 * NS, r + 16.1 * NS, r + 16.6 * NS, r + 18.6 * NS]
    return -0.05 * NS, [r + 14.5 * NS, r + 15.7 * NS], [r + 15.1 * NS], [r + 14.7 * NS]


def write(folder, order):
    n = len(order)
    releases = [TCLK0 + (k + 2) * T for k in range(n)]
    stop = releases[-1] + T - 5e-9
    corners = {0.0, stop}
    clk_edges = []
    for m in range(int(stop / T) + 2):
        rise = TCLK0 + m * T
        for t in (rise, rise + 0.5 * NS, rise + T / 2, rise + T / 2 + 0.5 * NS):
            if t < stop:
                corners.add(t)
        clk_edges.append(rise)
    waves = {name: [] for name in ("rst_n", "ta0", "tb0", "lead", "q5", "ev")}
    rst_toggles = []
    for k, (kind, r) in enumerate(zip(order, releases)):
        if k > 0:
            rst_toggles.append(r - 25 * NS)
        rst_toggles.append(r - 15 * NS)
        eps, lead, q5, ev = case_events(kind, r)
        waves["ta0"] += [r + 10 * NS, r + T - 20 * NS]
        waves["tb0"] += [r + 10 * NS + eps, r + T - 20 * NS]
        # the reset clears lead, Q5 and ev: toggles that leave a signal high are undone in reset
        for name, times in (("lead", lead), ("q5", q5), ("ev", ev)):
            waves[name] += times
            if len(times) % 2:
                waves[name].append(r + T - 24 * NS)
    waves["rst_n"] = rst_toggles
    for times in waves.values():
        for edge in times:
            corners.update((edge, edge + EDGE))
    t = np.array(sorted(corners))
    columns = {"time": t}
    clk = np.zeros_like(t)
    for rise in clk_edges:
        clk = np.where((t >= rise) & (t <= rise + 0.5 * NS), (t - rise) / (0.5 * NS), clk)
        clk = np.where((t > rise + 0.5 * NS) & (t < rise + T / 2), 1.0, clk)
        fall = rise + T / 2
        clk = np.where((t >= fall) & (t <= fall + 0.5 * NS), 1 - (t - fall) / (0.5 * NS), clk)
    columns["clk"] = clk * VDD
    for name, times in waves.items():
        level = np.zeros_like(t)
        for edge in sorted(times):
            before = float(np.interp(edge, t, level))
            ramp = np.clip((t - edge) / EDGE, 0.0, 1.0)
            level = np.where(t >= edge, (1 - ramp) * before + ramp * (1 - before), level)
        columns[name if name in ("rst_n", "ta0", "tb0") else f"xdut.{name}"] = level * VDD
    names = ["time", "clk", "rst_n", "ta0", "tb0", "xdut.lead", "xdut.q5", "xdut.ev"]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "rearm.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(columns[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


if __name__ == "__main__":
    here = Path(__file__).parent
    write(here / "rearm_known", "ABCD")
    write(here / "rearm_swapped", "ACBD")
