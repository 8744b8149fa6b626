#!/usr/bin/env python3
"""Table of the rows that `signoff sim` printed at each crossing, from one log per crossing.

Usage: crossings_table.py LOG [LOG ...]   (each LOG named CROSSING.log)

The verdict on each row is signoff's own, copied from its row lines. The table is
written in reStructuredText. Exit status 1 when a run failed, a row was not
measured, or a log holds no row at all; the table is still printed.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROW = re.compile(r"^row (?P<name>\w+), (?P<status>not measured|met|missed|measured)(?P<note>[^:]*): (?P<rest>.*)$")
MEASURED = re.compile(r"^(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^(\s]+))? \((?P<limit>[^)]*)\) at (?P<where>[^;,]+)")
RUN = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.*)$")
FIGURE = re.compile(r"^\w+=[-+0-9.eE]+(\.\.[-+0-9.eE]+)?(\(sigma [-+0-9.eE]+\))?$")


class TableError(Exception):
    pass


@dataclass
class Row:
    name: str
    status: str
    value: str = ""
    unit: str = ""
    limit: str = ""
    where: str = ""


def read_log(path):
    """Rows and failed runs of one `signoff sim` log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: file not found")
    rows = []
    failures = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        found = ROW.match(line)
        if found:
            row = Row(found["name"], found["status"])
            if row.status != "not measured":
                measured = MEASURED.match(found["rest"])
                if not measured:
                    raise TableError(f"{path}: row line not understood: {line}")
                row.value = measured["value"]
                row.unit = measured["unit"] or ""
                row.limit = measured["limit"]
                row.where = measured["where"].strip()
            else:
                failures.append(line)
            rows.append(row)
            continue
        if line.startswith("row "):
            raise TableError(f"{path}: row line not understood: {line}")
        run = RUN.match(line)
        if run and not line.startswith(("Not a sign-off", "row ")):
            shown = re.sub(r" and \d+ more$", "", run["figures"])
            if not all(FIGURE.match(item) for item in shown.split(", ")):
                failures.append(line)
    if not rows:
        failures.append(f"{path}: no row was printed")
    return rows, failures


def table(columns, rows):
    """reStructuredText simple table."""
    lines = [columns] + rows
    widths = [max(len(line[k]) for line in lines) for k in range(len(columns))]
    rule = "  ".join("=" * width for width in widths)

    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    return "\n".join([rule, text(columns), rule] + [text(line) for line in rows] + [rule])


def main(paths):
    crossings = []
    results = {}
    failures = []
    for path in paths:
        crossing = Path(path).name.removesuffix(".log")
        rows, failed = read_log(path)
        crossings.append(crossing)
        results[crossing] = {row.name: row for row in rows}
        failures += [f"{crossing}: {line}" for line in failed]

    names = []
    limits = {}
    for crossing in crossings:
        for name, row in results[crossing].items():
            if name not in names:
                names.append(name)
            if row.limit:
                limits.setdefault(name, f"{row.limit} {row.unit}".strip())

    body = []
    for name in names:
        cells = [name, limits.get(name, "")]
        for crossing in crossings:
            row = results[crossing].get(name)
            if row is None:
                cells.append("not run")
            elif row.status == "not measured":
                cells.append("FAILED")
            else:
                verdict = {"met": "met", "missed": "MISSED", "measured": "printed"}[row.status]
                cells.append(f"{row.value} {verdict}")
        body.append(cells)
    print(table(["Row", "Limit"] + crossings, body))

    if failures:
        print("\nFailed runs:", file=sys.stderr)
        for line in failures:
            print(f"  {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1:]))
    except TableError as error:
        print(f"crossings_table.py: error: {error}", file=sys.stderr)
        sys.exit(1)
