#!/usr/bin/env python3
"""Mean, sigma, least and greatest of each printed figure over the mismatch samples of one bench.

Usage: sample_summary.py BENCH_FOLDER SAMPLES

BENCH_FOLDER is a `signoff sim` run folder such as OUT/spec/wakeup, holding one
CORNER_sample_N folder a sample. Figures are grouped by the post's
'from CASE' lines. Exit status 1 unless every sample printed every figure.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

SAMPLE = re.compile(r"_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(Exception):
    pass


def read_post(path):
    """(case, name) to value from one post.log; a figure before any 'from' line has case ''."""
    if not path.is_file():
        raise SummaryError(f"{path}: file not found")
    figures = {}
    case = ""
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith("from "):
            case = line.removeprefix("from ").strip()
            continue
        found = FIGURE.match(line)
        if not found:
            raise SummaryError(f"{path}: line not understood: {line}")
        try:
            value = float(found[2])
        except ValueError:
            raise SummaryError(f"{path}: not a number in '{line}'") from None
        if not math.isfinite(value):
            raise SummaryError(f"{path}: value is not finite in '{line}'")
        key = (case, found[1])
        if key in figures:
            raise SummaryError(f"{path}: {found[1]} printed twice under '{case}'")
        figures[key] = value
    if not figures:
        raise SummaryError(f"{path}: no figure was printed")
    return figures


def summary(folder, samples):
    folder = Path(folder)
    runs = sorted((int(SAMPLE.search(path.name)[1]), path) for path in folder.glob("*_sample_*")
                  if path.is_dir() and SAMPLE.search(path.name))
    numbers = [number for number, _ in runs]
    if numbers != list(range(1, samples + 1)):
        raise SummaryError(f"{folder}: samples {numbers or 'none'} found, expected 1 to {samples}")

    results = [read_post(path / "post.log") for _, path in runs]
    keys = list(results[0])
    for number, figures in zip(numbers, results):
        if list(figures) != keys:
            raise SummaryError(f"sample {number} printed other figures than sample 1")

    rows = []
    for key in keys:
        values = np.array([figures[key] for figures in results])
        rows.append((key, values.size, float(np.mean(values)), float(np.std(values, ddof=1)),
                     float(np.min(values)), float(np.max(values))))
    return rows


def main(arguments):
    if len(arguments) != 2 or not arguments[1].isdigit() or int(arguments[1]) < 2:
        raise SummaryError("usage: sample_summary.py BENCH_FOLDER SAMPLES (two or more)")
    rows = summary(arguments[0], int(arguments[1]))
    columns = ("Case", "Figure", "Samples", "Mean", "Sigma", "Least", "Greatest")
    lines = [columns] + [(case or "-", name, str(count), f"{mean:.4g}", f"{sigma:.3g}", f"{least:.4g}",
                          f"{greatest:.4g}") for (case, name), count, mean, sigma, least, greatest in rows]
    widths = [max(len(line[k]) for line in lines) for k in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)
    text = ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    print("\n".join([rule, text[0], rule] + text[1:] + [rule]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SummaryError as error:
        print(f"sample_summary.py: error: {error}", file=sys.stderr)
        sys.exit(1)
