"""Start-up cases of the review's DR-7: the whole modulator at zero input after resets of 1 us and
5 us, with and without .ic kicks on ring B of each ring pair, at the typical corner (schematic).

Each case prints the 8-cycle average of DOUT over clocks 17..24 after the reset release; the
review's bound is 63.5 ± 0.6 code. Runs in build/startup/CASE/, one ngspice per case, in parallel
(at most --jobs at once). Its closing line is 'N passed, N failed'.
"""

import argparse
import concurrent.futures
import subprocess
import sys
from pathlib import Path

import numpy as np

import dsm_measure as m
import ramp_bench

ROOT = Path(__file__).resolve().parents[1]
T = 62.5e-9
TCLK0 = 20e-9
SIGNALS = ["clk", "d6", "d5", "d4", "d3", "d2", "d1", "d0"]
# Ring B's kicked stage in each pair: a stage of cco1's ring B and one of cco2's ring B.
KICKS = {
    "none": [],
    "cco1": [".ic v(xdut.xcco1.cB[2])=1.8"],
    "cco2": [".ic v(xdut.xcco2.cB[7])=1.8"],
    "both": [".ic v(xdut.xcco1.cB[2])=1.8", ".ic v(xdut.xcco2.cB[7])=1.8"],
}
RESETS_US = (1, 5)
BOUND = 0.6


def body(release_edge, kicks):
    lines = [
        "* start-up case: zero input, reset released at rising edge %d" % release_edge,
        ".param tsup = 50n",
        ".param vdd0 = 0",
        ".param tclk0 = 20n",
        f".param trst = {{tclk0 + {release_edge - 0.25}*tper}}",
        f".param tstop = {{tclk0 + {release_edge + 27}*tper}}",
        "Vinp inp_src 0 0.9",
        "Vinn inn_src 0 0.9",
        "Rinp inp_src INP 1k",
        "Rinn inn_src INN 1k",
        ".option bypass=1 klu reltol=3e-3 trtol=10 chgtol=1e-13",
        *kicks,
        ".save v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)",
        ".tran 0.5n {tstop} 0 1n",
        ".control", "run",
        "linearize v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)",
        "wrdata startup.txt v(CLK) v(DOUT6) v(DOUT5) v(DOUT4) v(DOUT3) v(DOUT2) v(DOUT1) v(DOUT0)",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def average_at_24(path, release_edge, vdd=1.8):
    time, data = m.read_wrdata(path, SIGNALS)
    edges, codes = m.samples_from(time, data["clk"], [data[f"d{k}"] for k in range(6, -1, -1)], vdd, T,
                                  TCLK0 + release_edge * T)
    if len(codes) < 25:
        raise m.MeasureError(f"{path}: no 24 samples after the release")
    return float(np.mean(codes[17:25]))


def run_case(name, reset_us, kicks):
    folder = ROOT / "build/startup" / name
    folder.mkdir(parents=True, exist_ok=True)
    header, cells, vdd, _ = ramp_bench.local_header(folder)
    release_edge = int(round(reset_us * 1e-6 / T))
    (folder / "case.cir").write_text(body(release_edge, kicks))
    deck = folder / "run.sp"
    deck.write_text(f"* start-up case {name}\n.include \"{header}\"\n.include \"{cells}\"\n"
                    f".include \"{ROOT / 'spice/thinring_dsm.spice'}\"\n.include \"{ROOT / 'benches/fixture.spice'}\"\n"
                    f".include \"{folder / 'case.cir'}\"\n.end\n")
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or ramp_bench.NGSPICE_ERRORS.search((folder / "ngspice.log").read_text(errors="replace")):
        raise m.MeasureError(f"{name}: ngspice failed; see {folder / 'ngspice.log'}")
    return average_at_24(folder / "startup.txt", release_edge, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    cases = {f"reset{reset}us_kick_{kick}": (reset, lines) for reset in RESETS_US for kick, lines in KICKS.items()}
    passed = failed = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {name: pool.submit(run_case, name, *case) for name, case in cases.items()}
        for name, future in futures.items():
            try:
                average = future.result()
            except m.MeasureError as error:
                print(f"{name}: FAILED TO RUN: {error}")
                failed += 1
                continue
            ok = abs(average - 63.5) <= BOUND
            passed, failed = passed + ok, failed + (not ok)
            print(f"{name}: 8-cycle average at clock 24 = {average:.3f} code ({'within' if ok else 'outside'} 63.5 ± {BOUND})")
    print(f"{passed} passed, {failed} failed")
    sys.exit(0 if failed == 0 else 1)


if __name__ == "__main__":
    main()
