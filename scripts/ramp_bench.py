"""Ramp bench: the whole modulator on transistors along a differential ramp.

Under signoff (a command bench) it includes $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST
(the leaf cells and the logic) and works in $SIGNOFF_DIR. With --local it runs at the typical
corner on the netlists that make built, in build/typ/ (the main job, `make typ`).

It prints the figures of the locked rows ramp_typ, ramp and power (err_pctfs, power_mw), and the
whole-circuit bench's own: wall time, peak and lowest code, spike count (DR-10), cco1's peak
excursion and slips (DR-6), and, with --table, the averaged code along the ramp.
"""

import argparse
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

import dsm_measure as m

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
T = 62.5e-9
TCLK0 = 20e-9
RELEASE_EDGE = 2         # sample 0 is the rising edge at which reset is released (from the operating point)
RAMP_FROM, RAMP_TO = 32, 160
VCM, VFS = 0.9, 0.6364
SIGNALS = ["clk", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "i_vdd", "i_vref", "c1a", "c1b"]
NGSPICE_ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                            r"could not find a valid modelname|Unable to open|no such vector", re.M)


def local_header(folder):
    """Typical corner for a run outside signoff: the kit's models, the std cells and make's netlists."""
    netlists = sorted((ROOT / "build/xschem").glob("*.spice")) + [ROOT / "build/logic/dsm_logic.spice"]
    missing = [str(path) for path in netlists if not path.exists()]
    if missing or len(netlists) < 9:
        sys.exit(f"ramp: netlists missing ({', '.join(missing) or 'build/xschem is empty'}): run make first")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    header = folder / "header.spice"
    header.write_text(f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n"
                      f".include {PDK}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
    cells = folder / "cells.spice"
    cells.write_text("".join(f'.include "{path}"\n' for path in netlists))
    return header, cells, 1.8, 1.2


def run(folder, header, cells, rsrc=None):
    deck = folder / "ramp_run.sp"
    # The last .param of a name wins: a source impedance other than the bench's 1 kOhm (DR-2).
    extra = f".param rsrc={rsrc}\n" if rsrc else ""
    deck.write_text(f"* ramp bench\n.include \"{header}\"\n.include \"{cells}\"\n"
                    f".include \"{ROOT / 'spice/thinring_dsm.spice'}\"\n.include \"{ROOT / 'benches/fixture.spice'}\"\n"
                    f".include \"{ROOT / 'benches/ramp.cir'}\"\n{extra}.end\n")
    start = clock.time()
    with open(folder / "ramp_ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    wall = clock.time() - start
    text = (folder / "ramp_ngspice.log").read_text(errors="replace")
    errors = NGSPICE_ERRORS.findall(text)
    if done.returncode != 0 or errors:
        sys.exit(f"ramp: ngspice failed (exit {done.returncode}; {errors[:2]}); see {folder / 'ramp_ngspice.log'}")
    return wall


def input_diff(t):
    """The bench's differential input (volts) at times t, as benches/ramp.cir drives it."""
    t32, t160 = TCLK0 + (RELEASE_EDGE + RAMP_FROM) * T, TCLK0 + (RELEASE_EDGE + RAMP_TO) * T
    share = np.clip((np.asarray(t) - t32) / (t160 - t32), 0, 1)
    return VFS * (-0.9 + 1.8 * share)


def measure(folder, vdd, vref, table=False):
    time, data = m.read_wrdata(folder / "ramp.txt", SIGNALS)
    release = TCLK0 + RELEASE_EDGE * T
    edges, codes = m.samples_from(time, data["clk"], [data[f"d{k}"] for k in range(6, -1, -1)], vdd, T, release)
    if len(codes) < RAMP_TO:
        raise m.MeasureError(f"only {len(codes)} samples after reset, the ramp needs {RAMP_TO}")
    ideal = m.ideal_codes(edges, T, input_diff)
    ramp = slice(RAMP_FROM, RAMP_TO)
    figures = {
        "err_pctfs": m.worst_average_error_pctfs(codes[ramp], ideal[ramp]),
        "power_mw": m.mean_power_mw(time, vdd, -data["i_vdd"], vref, -data["i_vref"], 5e-6, edges[RAMP_FROM], edges[RAMP_TO - 1]),
        "peak_code": float(codes[ramp].max()),
        "lowest_code": float(codes[ramp].min()),
        "spikes": float(m.spike_count(codes[: RAMP_TO])),
    }
    after = time >= release
    excursion, slips = m.ring_turns(time[after], data["c1a"][after], data["c1b"][after], vdd)
    figures["cco1_peak_excursion_cycles"], figures["cco1_slips"] = excursion, float(slips)
    lines = []
    if table:
        lines.append("# sample  8-cycle average of DOUT  8-cycle average of the ideal code  (sample = clocks after reset)")
        averages, ideals = m.moving_average(codes[:RAMP_TO]), m.moving_average(ideal[:RAMP_TO])
        for start in range(0, len(averages), 8):
            lines.append(f"# {start + 7:4d}  {averages[start]:8.2f}  {ideals[start]:8.2f}")
    return figures, lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--local", action="store_true", help="typical corner on make's netlists, in build/typ")
    parser.add_argument("--table", action="store_true", help="print the averaged code along the ramp")
    parser.add_argument("--measure-only", action="store_true", help="measure the last run again")
    parser.add_argument("--rsrc", help="input source impedance per side (default: the bench's 1k)")
    parser.add_argument("--folder", default="build/typ", help="run folder with --local")
    args = parser.parse_args()
    if args.local:
        folder = ROOT / args.folder
        folder.mkdir(parents=True, exist_ok=True)
        header, cells, vdd, vref = local_header(folder)
    else:
        try:
            folder, header, cells = (Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
            vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
        except KeyError as missing:
            sys.exit(f"ramp: {missing} is not set: run under signoff, or with --local")
    wall = None if args.measure_only else run(folder, header, cells, args.rsrc)
    try:
        figures, lines = measure(folder, vdd, vref, args.table)
    except m.MeasureError as error:
        sys.exit(f"ramp: {error}")
    print("\n".join(lines))
    if wall is not None:
        print(m.format_figure("wall_s", wall))
    for name, value in figures.items():
        print(m.format_figure(name, value))


if __name__ == "__main__":
    main()
