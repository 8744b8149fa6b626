"""What a sign-off run folder simulated: extracted core, schematic or model."""

import re
from pathlib import Path

from patro_measure import MeasureError

LEAVES = {"patro_bias", "patro_ea", "patro_pass", "patro_fbdiv", "patro_pgood"}
CORE = "patro_core"
CORE_WITH_SCHEMATICS = "extracted core, with divider and comparator schematics"
CORE_ALONE = "extracted core"
SCHEMATIC = "schematic"
MODEL = "model"
LAYOUT = "layout"

HEADER = re.compile(r"^\* (\w+)(?:, extracted by (\w+))?\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\w+)", re.IGNORECASE)


class SourceError(MeasureError):
    """A run folder whose source cannot be told from what it holds."""


def cells(path):
    """Cells in a sign-off cells.spice, each with the tool that extracted it or None.

    Sign-off writes a comment line naming each cell right above its .subckt, with
    ', extracted by Magic' where the netlist comes from the layout.
    """
    path = Path(path)
    if not path.is_file():
        raise SourceError(f"{path}: file not found")
    found = {}
    previous = None
    for line in path.read_text().splitlines():
        subckt = SUBCKT.match(line)
        if subckt and previous and previous.group(1) == subckt.group(1):
            found[previous.group(1)] = previous.group(2)
        header = HEADER.match(line)
        previous = header if header else (previous if not line.strip() else None)
    if not found:
        raise SourceError(f"{path}: no cell header above any .subckt")
    return found


def label(cell_tools, where="cells"):
    """Source label for one set of cells, as cells() returns them."""
    extracted = {name for name, tool in cell_tools.items() if tool}
    drawn = set(cell_tools) - extracted
    unknown = set(cell_tools) - LEAVES - {CORE}
    if unknown:
        raise SourceError(f"{where}: unknown cells {', '.join(sorted(unknown))}")

    if not extracted:
        return SCHEMATIC
    if extracted != {CORE}:
        raise SourceError(f"{where}: extracted cells {', '.join(sorted(extracted))}, expected {CORE} alone")
    if not drawn:
        return CORE_ALONE
    if drawn == {"patro_fbdiv", "patro_pgood"}:
        return CORE_WITH_SCHEMATICS
    raise SourceError(f"{where}: extracted {CORE} beside the schematics of {', '.join(sorted(drawn))}")


def folder_label(folder):
    """Source label of one run folder (BENCH/CORNER), from its cells.spice."""
    path = Path(folder) / "cells.spice"
    return label(cells(path), str(path))


def bench_label(bench_folder):
    """One source label for every run folder of a bench, or SourceError if they differ."""
    bench_folder = Path(bench_folder)
    if not bench_folder.is_dir():
        raise SourceError(f"{bench_folder}: no such bench folder")
    runs = sorted(path for path in bench_folder.iterdir() if path.is_dir())
    if not runs:
        raise SourceError(f"{bench_folder}: no run folders")
    labels = {folder_label(run) for run in runs}
    if len(labels) != 1:
        raise SourceError(f"{bench_folder}: run folders differ in source ({'; '.join(sorted(labels))})")
    return labels.pop()


def corner(folder, corners=("tt", "ss_cold", "ff_hot")):
    """Corner of a run folder named CORNER or CORNER_CONDITION."""
    name = Path(folder).name
    for candidate in sorted(corners, key=len, reverse=True):
        if name == candidate or name.startswith(candidate + "_"):
            return candidate
    raise SourceError(f"{folder}: folder name names no corner of {', '.join(corners)}")


def title(folder):
    """Plot title: where the run's figures come from, and its corner."""
    return f"{folder_label(folder)}, {corner(folder)}"
