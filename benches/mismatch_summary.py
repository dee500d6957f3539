#!/usr/bin/env python3
"""ARONA trim mismatch summary"""

import csv
import re
import statistics
import sys
from pathlib import Path

ROW = "rin_mismatch_ohm"
BENCH = "trim"


class SummaryError(ValueError):
    """A run folder is missing or its files cannot be read."""


def printed(path, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", path.read_text(errors="replace")) if path.is_file() else []
    if not found:
        raise SummaryError(f"{path}: no '{name} = ' line")
    return float(found[-1])


def samples(folder):
    """Each sample's corner, Rin and code, from spec/values.csv and the sample's post.log."""
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise SummaryError(f"{table}: missing")
    with table.open(newline="") as handle:
        rows = [row for row in csv.DictReader(handle) if row.get("row") == ROW]
    if not rows:
        raise SummaryError(f"{table}: no {ROW} rows")
    found = []
    for row in rows:
        match = re.fullmatch(r"(\S+) sample (\d+)", row["where"])
        if not match:
            raise SummaryError(f"{table}: '{row['where']}' names no sample")
        try:
            rin = float(row["value"])
        except ValueError:
            raise SummaryError(f"{table}: {row['where']} has value '{row['value']}'") from None
        log = folder / "spec" / BENCH / f"{match[1]}_sample_{match[2]}" / "post.log"
        code = printed(log, "code")
        if abs(printed(log, "rin_ohm") - rin) > 1e-3 * abs(rin):
            raise SummaryError(f"{log}: rin_ohm differs from {table}")
        found.append((match[1], rin, int(code)))
    return found


def spread(values):
    sigma = statistics.stdev(values) if len(values) > 1 else 0.0
    return min(values), max(values), max(values) - min(values), statistics.fmean(values), sigma


def main():
    folders = [Path(argument) for argument in sys.argv[1:]]
    if not folders:
        print("error: give one or more signoff sim output folders of the trim bench", file=sys.stderr)
        sys.exit(1)

    # Gather the samples of every folder, by corner
    by_corner = {}
    try:
        for folder in folders:
            print(f"reading {folder / 'spec' / 'values.csv'}", flush=True)
            for corner, rin, code in samples(folder):
                by_corner.setdefault(corner, []).append((rin, code))
    except SummaryError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # Print a table, then the figures
    print(f"{'corner':<10}{'quantity':<10}{'samples':>8}{'min':>9}{'max':>9}{'spread':>9}{'mean':>9}{'sigma':>9}")
    figures = {}
    for corner, values in by_corner.items():
        for quantity, column in (("rin_ohm", 0), ("code", 1)):
            least, most, width, mean, sigma = spread([value[column] for value in values])
            print(f"{corner:<10}{quantity:<10}{len(values):>8}{least:>9.3f}{most:>9.3f}{width:>9.3f}{mean:>9.3f}{sigma:>9.3f}")
            figures |= {f"{corner}_{quantity}_{name}": number
                        for name, number in (("min", least), ("max", most), ("spread", width), ("mean", mean), ("sigma", sigma))}
        figures[f"{corner}_samples"] = len(values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
