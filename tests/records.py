"""Synthetic records as the whole-circuit decks write them (wrdata: a time, value pair per vector)."""

import numpy as np

T = 62.5e-9
TCLK0 = 20e-9
RELEASE_EDGE = 32


def write_record(path, codes, vdd=1.8, dt=0.5e-9, release_edge=RELEASE_EDGE):
    """A record as the deck writes it: CLK, DOUT6..0, supply currents and cco1's tap 0 of both rings
    (1.1 MHz, ring A 0.2 cycle ahead: no slip, 0.05 cycle from the middle of the detector's range).
    codes[n] is the code sampled at edge release_edge + n, presented from the next edge on."""
    edges = TCLK0 + (release_edge + np.arange(len(codes) + 2)) * T
    time = np.arange(0, edges[-1] + T, dt)
    clk = np.where((time >= TCLK0) & (((time - TCLK0) % T) < T / 2), vdd, 0.0)
    slot = np.floor((time - TCLK0) / T).astype(int) - release_edge - 1
    values = np.where(slot >= 0, np.asarray(codes)[np.clip(slot, 0, len(codes) - 1)], 64)
    columns = [clk] + [np.where((values >> bit) & 1, vdd, 0.0) for bit in range(6, -1, -1)]
    columns += [np.full_like(time, -100e-6), np.full_like(time, -5e-6)]
    for lead in (0.2, 0.0):
        columns += [np.where(((1.1e6 * time + lead) % 1.0) < 0.5, vdd, 0.0)]
    with open(path, "w") as out:
        for k in range(len(time)):
            out.write(" ".join(f"{time[k]:.6e} {column[k]:.6e}" for column in columns) + "\n")


