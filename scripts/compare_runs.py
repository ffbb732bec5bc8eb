"""Compare two runs' code sequences: the simulator-settings test of DR-14 and DR-22.

Each run is a CSV file with a header and a column `code`; optional columns `case` and `sample`
pair the rows (else they pair in order), and `implied` (the phase-implied code that
scripts/epd_post.py writes) lets it count slips and late clocks as the epd post does.

Prints, for run B against run A (the reference):
  samples              samples compared
  worst_sample_diff    the largest |code B - code A|
  worst_avg8_diff      the largest difference of 8-sample averages, over every run of 8 samples
                       inside one case
  slips_a, slips_b, late_clocks_a, late_clocks_b   where both files have `implied`
  same                 1 where every sample is within 1 code, the 8-sample averages within 0.1 code
                       and the slips and late clocks are equal; else 0
Usage: python3 scripts/compare_runs.py REFERENCE.csv OTHER.csv
"""

import csv
import sys
from collections import OrderedDict

import numpy as np

AVG = 8
SAMPLE_LIMIT = 1
AVERAGE_LIMIT = 0.1
LATE_FROM, SLIP_OVER = 2, 8     # as scripts/epd_post.py


class CompareError(ValueError):
    """A code sequence that can't be compared: missing, garbled, or not the other's samples."""


def read_codes(path):
    """{case: OrderedDict(sample -> (code, implied or None))} from a run's CSV file."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise CompareError(f"can't read {path}: {error.strerror}") from None
    if not rows:
        raise CompareError(f"{path} has no samples")
    if "code" not in rows[0]:
        raise CompareError(f"{path} has no column 'code' (columns: {', '.join(rows[0])})")
    cases = OrderedDict()
    for number, row in enumerate(rows, 2):
        try:
            code = int(row["code"])
            implied = int(row["implied"]) if row.get("implied") not in (None, "") else None
            sample = int(row["sample"]) if row.get("sample") not in (None, "") else None
        except ValueError:
            raise CompareError(f"{path}:{number}: not a whole number in {dict(row)}") from None
        samples = cases.setdefault(row.get("case") or "", OrderedDict())
        key = sample if sample is not None else len(samples)
        if key in samples:
            raise CompareError(f"{path}:{number}: sample {key} of case {row.get('case') or '-'} twice")
        samples[key] = (code, implied)
    return cases


def moving_average(values, length=AVG):
    values = np.asarray(values, float)
    return np.convolve(values, np.ones(length) / length, mode="valid")


def counts(codes, implied):
    off = np.abs(np.asarray(codes) - np.asarray(implied))
    return int(np.sum(off > SLIP_OVER)), int(np.sum((off >= LATE_FROM) & (off <= SLIP_OVER)))


def compare(reference, other):
    """Figures of run `other` against run `reference` (both from read_codes)."""
    if list(reference) != list(other):
        raise CompareError(f"the runs have other cases: {list(reference)} and {list(other)}")
    figures = {"samples": 0, "worst_sample_diff": 0, "worst_avg8_diff": None}
    with_implied = True
    tallies = np.zeros(4, dtype=int)          # slips a, slips b, late a, late b
    for case, samples_a in reference.items():
        samples_b = other[case]
        if list(samples_a) != list(samples_b):
            raise CompareError(f"case {case or '-'}: the runs hold other samples "
                               f"({len(samples_a)} and {len(samples_b)})")
        a = np.array([value[0] for value in samples_a.values()])
        b = np.array([value[0] for value in samples_b.values()])
        figures["samples"] += a.size
        figures["worst_sample_diff"] = max(figures["worst_sample_diff"], int(np.max(np.abs(b - a))))
        if a.size >= AVG:
            worst = float(np.max(np.abs(moving_average(b) - moving_average(a))))
            figures["worst_avg8_diff"] = max(figures["worst_avg8_diff"] or 0.0, worst)
        implied_a = [value[1] for value in samples_a.values()]
        implied_b = [value[1] for value in samples_b.values()]
        if None in implied_a or None in implied_b:
            with_implied = False
        else:
            slips_a, late_a = counts(a, implied_a)
            slips_b, late_b = counts(b, implied_b)
            tallies += [slips_a, slips_b, late_a, late_b]
    if figures["worst_avg8_diff"] is None:
        raise CompareError(f"no case holds {AVG} samples: no {AVG}-sample average to compare")
    same = figures["worst_sample_diff"] <= SAMPLE_LIMIT and figures["worst_avg8_diff"] <= AVERAGE_LIMIT
    if with_implied:
        figures.update(slips_a=tallies[0], slips_b=tallies[1], late_clocks_a=tallies[2], late_clocks_b=tallies[3])
        same = same and tallies[0] == tallies[1] and tallies[2] == tallies[3]
    figures["same"] = int(same)
    return figures


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: compare_runs.py REFERENCE.csv OTHER.csv")
    try:
        figures = compare(read_codes(argv[1]), read_codes(argv[2]))
    except CompareError as error:
        sys.exit(f"compare_runs: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv)
