#!/usr/bin/env python3
"""PATRO's datasheet from the table, values and run folders of a sign-off run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import run_source

CONFIG = Path("signoff/patro.toml")
PENDING = Path("signoff/pending")
COMMAND = "signoff run signoff/patro.toml"
TYPICAL = "tt"

# Parameter and conditions of every row. A row missing here fails the script.
ROWS = {
    "main_typical": ("Output voltage after wake-up", "1 mA, tt only"),
    "main_corners": ("Output voltage after wake-up", "1 mA"),
    "wakeup_time": ("Wake-up time, en to within 2% of final", "1 mA, output from 0 V and from 0.6 V"),
    "wakeup_overshoot": ("Wake-up overshoot", "1 mA, output from 0 V, from 0.6 V and during a 10 us vin ramp"),
    "loadstep_undershoot": ("Load-step undershoot", "1 to 10 mA and back, 100 ns edges"),
    "loadstep_overshoot": ("Load-step overshoot", "1 to 10 mA and back, 100 ns edges"),
    "loadstep_undershoot_stretch": ("Load-step undershoot, stretch goal", "1 to 10 mA and back, 100 ns edges"),
    "gate_slew_ratio": ("Pass-gate slew, faster over slower edge, stretch goal", "1 to 10 mA and back"),
    "phase_margin": ("Phase margin", "0.1 and 10 mA"),
    "bias_startup": ("Bias start-up, to within 10% of final", "from a zero state, after vin settles"),
    "accuracy_high": ("Output voltage, highest over load", "0.1 to 10 mA, -40 and 105 C, 2.7 and 3.3 V, "
                      "tt, mean and 3 sigma of 30 samples"),
    "accuracy_low": ("Output voltage, lowest over load", "0.1 to 10 mA, -40 and 105 C, 2.7 and 3.3 V, "
                     "tt, mean and 3 sigma of 30 samples"),
    "psrr": ("Supply rejection", "100 kHz, 10 mA"),
    "quiescent": ("Quiescent current, input minus load", "0.1 mA, tt only"),
    "powerdown": ("Input current in power-down", "en low"),
    "pgood_rise": ("Power-good rising threshold, share of 1.2 V", "vout ramp of 0.1 mV/us"),
    "pgood_hysteresis": ("Power-good hysteresis, share of 1.2 V", "vout ramp of 0.1 mV/us"),
    "model_agreement": ("Model minus transistors, load-step undershoot", "magnitude"),
    "core_area": ("Core area", "bounding box of patro_core"),
    "light_load_ringing": ("Light-load ringing, second over first excursion", "0.1 to 0.2 mA step"),
    "phase_margin_over_load": ("Phase margin, smallest over every unity crossing", "0.1, 0.3, 1, 3 and 10 mA"),
    "wakeup_time_ss_hot": ("Wake-up time, en to within 2% of final", "1 mA, ss at 2.7 V and 105 C"),
    "loadstep_undershoot_ss_hot": ("Load-step undershoot", "1 to 10 mA and back, ss at 2.7 V and 105 C, "
                                   "the specification's load-step row at that corner"),
    "cycle_wakeup_time": ("Wake-up time after an off time", "1 mA, 4 us on, then 0.2, 1, 5 and 20 us off"),
    "cycle_wakeup_overshoot": ("Wake-up overshoot after an off time", "1 mA, 4 us on, then 0.2, 1, 5 and 20 us off"),
    "loop_open_single_point": ("Loop-open sweep, up against down", "fb of vg at 10 mA"),
    "pgood_low_during_ramp": ("Highest pgood during the vin ramp", "en high, 1 us vin ramp"),
    "pgood_low_without_vin": ("Highest pgood without vin", "vin at 0 V, vdd_lo and en present"),
    "pgood_rise_mismatch": ("Power-good rising threshold, share of 1.2 V", "tt, mean and 3 sigma of 30 samples"),
    "pgood_hysteresis_mismatch": ("Power-good hysteresis, share of 1.2 V", "tt, mean and 3 sigma of 30 samples"),
    "powerdown_output": ("Output after 60 us in power-down", "no load, from 1.2 V"),
    "gmf_ratio_low": ("Error amplifier gmf/gm1, smallest", "0.1, 1 and 10 mA, closed-loop operating point"),
    "gmf_ratio_high": ("Error amplifier gmf/gm1, largest", "0.1, 1 and 10 mA, closed-loop operating point"),
    "bias_block_startup": ("patro_bias alone, icmp to within 10% of final", "1 us vin ramp from 0 V, 2.7 and 3.3 V"),
    "bias_rdy": ("en to rdy, both at 50%", "ss_cold only"),
    "bias_rdy_hot": ("en to rdy, both at 50%", "ss at 2.7 V and 105 C"),
    "bias_enhv_on": ("en_hv over vin, en high", "2.7 and 3.3 V"),
    "bias_enhv_off": ("en_hv over vin, en low", "2.7 and 3.3 V"),
    "bias_enhv_no_vdd_lo": ("Highest en_hv over vin during the vin ramp", "vdd_lo at 0 V, 2.7 and 3.3 V"),
    "bias_enhv_vdd_lo_lost": ("en_hv over vin after vdd_lo is lost", "en high, 2.7 and 3.3 V"),
    "bias_powerdown": ("patro_bias input current in power-down", "en low, vdd_lo present"),
}

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|not measured|measured)(?: on the [a-z ]+?)?( \(stretch\))?$")
LAYOUT_FIGURES = ("area_um2", "width_um", "height_um")
EMPTY = "\u2013"

INTRO = """\
PATRO is an output-capacitorless low-dropout regulator for IHP SG13G2. It
makes a 1.2 V rail at 0.1 to 10 mA from a 2.7 to 3.3 V input, with 200 pF on
the rail, for a duty-cycled clock-and-data-recovery lane, and its main figure
is the wake-up from power-down in 2 us or less at 1 mA. The error amplifier is
a class-AB Miller amplifier. A PMOS input pair feeds current-replicating
branches at 1/5 scale into adaptive loads, and a push-pull second stage drives
the pass gate hard in both directions. Every device is sg13_hv. The core
(bias, error amplifier and pass device, cell ``patro_core``) is drawn in
Magic. The feedback divider and the power-good comparator are schematics."""

DIAGRAM = """\
 vin ───┬──────────────┬───────────────────────┬────────────────┐
        │              │                       │                │
 en ──►┌┴────────────┐ │ en_hv, enb_hv, rdy    │         ┌──────┴─────┐
vdd_lo►│ patro_bias  ├─┼──────► every block    │    vg   │ patro_pass │
       │ const-gm,   │ │ pbias ┌───────────────┴┐ ─────► │ hv PMOS    ├─┬──► vout
       │ start-up,   ├─┼──────►│   patro_ea     │        └────────────┘ │   (200 pF and
       │ level shift │ │       │ class-AB, Cm,  │◄── vcm ───────────────┤    load outside)
       └──────┬──────┘ │ vref ►│ Cf, soft start │◄── fb ───┐            │
              │ icmp   │       └────────────────┘   ┌──────┴─────────┐  │
              │        │                            │  patro_fbdiv   │◄─┘
              │        │       ┌───────────────┐    │ 80 rppd units  │
              └────────┼──────►│  patro_pgood  │◄───┤ fb 40/80       │
                       │ vref ►│ PMOS pair     │ pg │ pg 43 or 44/80 │
          pgood ◄──────┼───────┤ out on vdd_lo ├───►│ sel            │
                       │       └───────────────┘    └────────────────┘
 vss ──────────────────┴───────────────────────────────────────────────"""

PORTS = [
    ("vin", "supply", "2.7 to 3.3 V", "Input supply"),
    ("vss", "ground", "0 V", "Ground and substrate"),
    ("vout", "output", "1.2 V, 0.1 to 10 mA", "Regulated rail, 200 pF outside the IP"),
    ("vref", "input", "0.6 V", "Reference, gate load only"),
    ("en", "input", "vdd_lo logic", "High enables the regulator"),
    ("vdd_lo", "supply", "1.08 to 1.32 V", "Always-on logic supply of en and pgood"),
    ("pgood", "output", "vdd_lo logic",
     "High above 93% of 1.2 V rising, low below 91%, low when en is low or vin is absent"),
]

# Plot, bench, run folders at tt, script, description. Any curve can come from a
# run of its own (--curve), for example a signoff sim of one bench.
CURVES = [
    ("wakeup.png", "wakeup", "tt", "plot_main.py",
     "Wake-up at 1 mA with 200 pF, with the output starting from 0 V and from 0.6 V."),
    ("loadstep.png", "loadstep", "tt", "plot_main.py", "Load step from 1 to 10 mA and back with 100 ns edges."),
    ("loopgain.png", "loopgain", "tt_iload_*", "plot_curves.py", "Loop gain T at 0.1, 0.3, 1, 3 and 10 mA."),
    ("psrr.png", "psrr", "tt", "plot_curves.py",
     "Supply rejection at 10 mA. The dashed line marks 100 kHz, where the row is read."),
    ("pgood.png", "pgood", "tt", "plot_curves.py",
     "pgood while vout is ramped at 0.1 mV/us from 1.0 V to 1.2 V and back."),
]


class DatasheetError(Exception):
    """An input that the datasheet cannot be written from."""


@dataclass
class TableRow:
    about: str
    limit: str
    unit: str
    least: float | None
    greatest: float | None
    status: str
    stretch: bool


@dataclass
class Row:
    name: str
    figure: str
    locked: bool
    table: TableRow
    values: list = field(default_factory=list)
    source: str = ""


@dataclass
class Run:
    folder: Path
    name: str
    command: str


# Inputs

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_table(path):
    """Rows of spec/table.md keyed by their 'about' text."""
    rows = {}
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no rows")
    for number_, line in enumerate(lines, 1):
        cells = [cell.strip() for cell in line.strip().split("|")]
        if len(cells) != len(TABLE_HEADER) + 2 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}, line {number_}: expected {len(TABLE_HEADER)} cells in '{line}'")
        cells = cells[1:-1]
        if number_ == 1:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}: header is '{line}'")
            continue
        if number_ == 2:
            if not all(set(cell) == {"-"} for cell in cells):
                raise DatasheetError(f"{path}, line 2: not a separator line")
            continue

        about, limit, _, unit, _, least, greatest, status = cells
        where = f"{path}, line {number_}"
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{where}: status '{status}' is not known")
        measured = match.group(1) != "not measured"
        if measured and not (least and greatest):
            raise DatasheetError(f"{where}: status '{status}' without a least and greatest value")
        if about in rows:
            raise DatasheetError(f"{where}: row '{about}' appears twice")
        rows[about] = TableRow(
            about=about,
            limit=limit_text(limit, where),
            unit=unit,
            least=number(least, where) if measured else None,
            greatest=number(greatest, where) if measured else None,
            status=match.group(1),
            stretch=bool(match.group(2)),
        )
    return rows


def limit_text(limit, where):
    bound = r"(-?[0-9.]+(?:e[+-]?[0-9]+)?)"
    patterns = [
        (rf"^at least {bound}, at most {bound}$", "{0} to {1}"),
        (rf"^at least {bound}$", "{0} or more"),
        (rf"^at most {bound}$", "{0} or less"),
        (r"^no limit$", "reported"),
    ]
    for pattern, text in patterns:
        match = re.match(pattern, limit)
        if match:
            return text.format(*match.groups())
    raise DatasheetError(f"{where}: limit '{limit}' is not understood")


def read_values(path):
    """(row, where, value) for every line of spec/values.csv."""
    lines = read_text(path).splitlines()
    reader = csv.reader(lines)
    header = next(reader, None)
    if header != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is '{lines[0] if lines else ''}'")
    values = []
    for number_, fields in enumerate(reader, 2):
        where = f"{path}, line {number_}"
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{where}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, condition, value, _, _ = fields
        if not row or not condition:
            raise DatasheetError(f"{where}: empty row or where")
        values.append((row, condition, number(value, where)))
    return values


def read_config(path):
    """Rows, benches, layout cells and corners of a sign-off configuration with its include."""
    path = Path(path)
    try:
        config = tomllib.loads(read_text(path))
        included = tomllib.loads(read_text(config["include"])) if "include" in config else {}
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    rows = {}
    for locked, specs in ((True, included.get("spec", [])), (False, config.get("spec", []))):
        for spec in specs:
            if spec["name"] in rows:
                raise DatasheetError(f"{path}: row {spec['name']} is defined twice")
            rows[spec["name"]] = dict(spec, locked=locked)
    corners = included.get("corner", []) + config.get("corner", [])
    if not rows or not corners:
        raise DatasheetError(f"{path}: no rows or no corners")
    return {
        "name": config.get("name", path.stem),
        "rows": rows,
        "benches": {bench["name"] for bench in config.get("bench", [])},
        "layouts": {cell["name"] for cell in config.get("cell", []) if "layout" in cell},
        "corners": corners,
    }


def read_pending(path):
    """(key, reason) for every item of the pending list, in order."""
    items = []
    for number_, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}, line {number_}: '{key}' has no reason")
        items.append((key, reason.strip()))
    return items


# Rows

def corner_of(where, corners):
    token = re.split(r"[ ,]", where, maxsplit=1)[0]
    if token not in corners:
        raise DatasheetError(f"values.csv: where '{where}' names no corner of {', '.join(corners)}")
    return token


def spread(values, corners):
    """Smallest, typical and largest value. Typical is the tt value, or the range of several."""
    if not values:
        return None, None, None
    numbers = [value for _, value in values]
    typical = sorted(value for where, value in values if corner_of(where, corners) == TYPICAL)
    if not typical:
        typical = None
    elif typical[0] == typical[-1]:
        typical = (typical[0],)
    else:
        typical = (typical[0], typical[-1])
    return min(numbers), typical, max(numbers)


def source(row, config, run_folder):
    bench, _, figure = row.figure.partition(".")
    if bench == "model":
        return run_source.MODEL
    if figure in LAYOUT_FIGURES and bench in config["layouts"]:
        return run_source.LAYOUT
    if bench not in config["benches"]:
        raise DatasheetError(f"row {row.name}: figure {row.figure} names no bench of the configuration")
    try:
        return run_source.bench_label(Path(run_folder) / "spec" / bench)
    except run_source.SourceError as error:
        raise DatasheetError(f"row {row.name}: {error}") from None


def close(a, b):
    return math.isclose(a, b, rel_tol=2e-4, abs_tol=1e-12)


def collect(run_folder, config):
    """Every row of the run's table, with its values and source."""
    spec = Path(run_folder) / "spec"
    table = read_table(spec / "table.md")
    values = read_values(spec / "values.csv")
    by_about = {}
    for name, spec_row in config["rows"].items():
        about = spec_row.get("about", "")
        if about in by_about:
            raise DatasheetError(f"rows {by_about[about]} and {name} share the text '{about}'")
        by_about[about] = name

    rows = {}
    for about, table_row in table.items():
        if about not in by_about:
            raise DatasheetError(f"table.md: row '{about}' is not in the configuration")
        name = by_about[about]
        if name not in ROWS:
            raise DatasheetError(f"table.md: row {name} has no parameter and conditions in this script")
        spec_row = config["rows"][name]
        rows[name] = Row(name, spec_row["figure"], spec_row["locked"], table_row)

    for name, where, value in values:
        if name not in rows:
            raise DatasheetError(f"values.csv: row {name} is not in table.md")
        rows[name].values.append((where, value))

    corners = [corner["name"] for corner in config["corners"]]
    for row in rows.values():
        row.source = source(row, config, run_folder)
        numbers = [value for _, value in row.values]
        least, greatest = (min(numbers), max(numbers)) if numbers else (None, None)
        if row.source != run_source.LAYOUT:
            spread(row.values, corners)
        if (least is None) != (row.table.least is None):
            raise DatasheetError(f"row {row.name}: table.md and values.csv disagree on whether it was measured")
        if least is not None and not (close(least, row.table.least) and close(greatest, row.table.greatest)):
            raise DatasheetError(
                f"row {row.name}: values.csv spans {least:g} to {greatest:g}, "
                f"table.md {row.table.least:g} to {row.table.greatest:g}")
    return rows


# Output

def value_text(value):
    if value is None:
        return ""
    if value == 0:
        return "0"
    size = abs(value)
    if size >= 1000:
        return f"{value:.0f}"
    if size >= 0.01:
        return f"{value:.5g}"
    return f"{value:.3g}"


def typical_text(typical):
    if typical is None:
        return ""
    return " to ".join(value_text(value) for value in typical)


def unit_text(unit):
    # A cell of one punctuation mark reads to docutils as a section underline.
    return "\\%" if unit == "%" else unit


def status_text(row, config, pending):
    text = row.table.status
    if text == "measured":
        text = "reported"
    if row.table.stretch:
        text += " (stretch)"
    if f"{config['name']}:spec:{row.name}" in pending:
        text += ", open"
    return text


def list_table(header, lines, widths):
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header] + lines:
        cells = [cell if cell else EMPTY for cell in line]
        out.append(f"   * - {cells[0]}")
        out.extend(f"     - {cell}" for cell in cells[1:])
    return out


def characteristics(rows, corners, config, pending):
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Limit", "Unit", "Status", "Source"]
    lines = []
    for row in rows:
        least, typical, greatest = spread(row.values, corners)
        parameter, conditions = ROWS[row.name]
        lines.append([parameter, conditions, value_text(least), typical_text(typical), value_text(greatest),
                      row.table.limit, unit_text(row.table.unit), status_text(row, config, pending), row.source])
    return list_table(header, lines, [22, 22, 7, 9, 7, 9, 5, 9, 14])


def corner_table(config):
    lines = []
    for corner in config["corners"]:
        passives = corner.get("res", "typical")
        vdd_lo = corner.get("params", {}).get("vdd_lo", "")
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                      passives, f"{vdd_lo:g} V" if vdd_lo != "" else ""])
    return list_table(["Corner", "Devices", "vin", "Temperature", "Passives", "vdd_lo"], lines,
                      [14, 10, 10, 14, 12, 10])


def curve_lines(run, curve_runs, plots):
    out = []
    for file, bench, pattern, script, description in CURVES:
        curve_run = curve_runs.get(bench, run)
        if not (plots / file).is_file():
            raise DatasheetError(f"{plots / file}: plot not found")
        folders = sorted((curve_run.folder / "spec" / bench).glob(pattern))
        if not folders:
            raise DatasheetError(f"{curve_run.folder}: no {bench} run folder {pattern}")
        try:
            labels = {run_source.folder_label(folder) for folder in folders}
        except run_source.SourceError as error:
            raise DatasheetError(str(error)) from None
        if len(labels) != 1:
            raise DatasheetError(f"{curve_run.folder}: {bench} runs {pattern} differ in source")
        out += [
            f".. figure:: plots/{file}",
            "",
            f"   {description} Source: {labels.pop()}, {TYPICAL}, from the {curve_run.name}"
            f" (``{curve_run.command}``), drawn by ``scripts/{script}``.",
            "",
        ]
    return out


def write(rows, config, pending, run, curve_runs, commit, plots):
    corners = [corner["name"] for corner in config["corners"]]
    pending_keys = {key for key, _ in pending}
    area = rows.get("core_area")
    table_rows = [row for row in rows.values() if row.name != "core_area"]
    locked = [row for row in table_rows if row.locked]
    own = [row for row in table_rows if not row.locked]

    at_commit = "" if commit in run.name else f" at commit {commit}"
    out = [
        f".. Generated by scripts/datasheet.py from the {run.name}{at_commit}. Do not edit by hand.",
        "",
        "PATRO datasheet",
        "===============",
        "",
        INTRO,
        "",
        "Block diagram",
        "-------------",
        "",
        "::",
        "",
    ]
    out += ["   " + line if line else "" for line in DIAGRAM.splitlines()]
    out += ["", "Ports", "-----", ""]
    out += list_table(["Port", "Direction", "Range", "Function"], [list(port) for port in PORTS], [10, 10, 20, 60])
    out += [
        "",
        "Electrical characteristics",
        "--------------------------",
        "",
        f"Every figure in the tables below comes from the {run.name} (``{run.command}`` at commit {commit}).",
        "Min and Max are the smallest and largest value over the corners and conditions that",
        "the row was run at, and Typ is the value at tt (two values are a range over the tt",
        "cases and conditions). Rows held to mean and 3 sigma give the two ends of that",
        "spread. The corners are:",
        "",
    ]
    out += corner_table(config)
    out += [
        "",
        "The Source column is read from the ``cells.spice`` that sign-off writes into each run",
        "folder of the row's bench. Its header comment names every cell and adds",
        "\"extracted by Magic\" where the netlist comes from the layout. Every run of the",
        "bench must agree. Benches with the extracted ``patro_core`` also carry the divider",
        "and the comparator as schematics, benches with leaf cells alone are schematic, a",
        "model bench is model and an area is layout. Sign-off's own status says \"on the",
        "schematic\" for every row of this configuration, so it is not used for the source.",
        "\"open\" marks a row that stands in the pending list.",
        "",
    ]
    out += characteristics(locked, corners, config, pending_keys)
    out += [
        "",
        "The wake-up rows are run at 1 mA. At 0.1 mA the output stalls a few percent low",
        "before it settles, so the wake-up to within 2% misses 2 us at tt and ss_cold. With",
        "en high through a vin ramp much slower than the row's 10 us, the output overshoots",
        "by more than 5% while vin is still below the input range, with pgood high.",
        "",
        "Further characteristics",
        "-----------------------",
        "",
        "These rows are added to the configuration by the project, from the design review,",
        "the block benches and the crossings of the specification's ranges.",
        "Stretch rows are printed and gate nothing.",
        "",
    ]
    out += characteristics(own, corners, config, pending_keys)
    out += ["", "Curves", "------", ""]
    out += curve_lines(run, curve_runs, plots)

    out += ["Area", "----", ""]
    if area is None or not area.values:
        raise DatasheetError("row core_area has no value")
    out += [
        f"The bounding box of the drawn ``patro_core`` is {value_text(area.values[0][1])} um2",
        f"(row core_area, source: {area.source}, from the {run.name}).",
        "",
        ".. figure:: plots/layout.png",
        "",
        "   Layout of patro_core, drawn by ``scripts/plot_layout.py`` (``make layout-plot``) from",
        "   the GDS that ``layout/patro_core.tcl`` writes in the checkout that made this datasheet.",
        "",
    ]

    out += [
        "Not checked",
        "-----------",
        "",
        "Output noise is not given. ngspice's devices make no noise in a transient run, and",
        "the configuration holds no ``.noise`` bench.",
        "",
        "Load steps other than 1 to 10 mA and back are held by no row on the transistors. In the",
        "seeded train of 1,000 steps on the model (``make sequences`` at commit ace8f42, see",
        "Load trains and enable sequences, section Results), the largest dip follows a step from",
        "0.16 to 9.9 mA and is 245 to 305 mV over the corners. The model is compared with the",
        "transistors only on the 1 to 10 mA step, where it dips 9 to 15 mV less than the",
        "extracted core. On the full-range step the extracted core dips further than the model,",
        "by more than on the 1 to 10 mA step, so the model's figure is a lower bound.",
        "",
        "The drawn core's own configuration (``signoff/patro_core.toml``, with DRC, LVS and",
        "the core's phase margin) is a separate sign-off run and is not read here.",
        "",
        "These items stand in ``signoff/pending``, with the reasons given there:",
        "",
    ]
    out += list_table(["Item", "Reason"], [[f"``{key}``", reason] for key, reason in pending], [30, 70])
    out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write doc/datasheet.rst from a sign-off run folder.")
    parser.add_argument("run", type=Path, help="sign-off run folder, for example build/signoff/patro")
    parser.add_argument("--name", required=True, help="name of the run, for example 'signoff run of commit 5b71e77'")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default=COMMAND, help="command that made the run")
    parser.add_argument("--curve", nargs=4, action="append", default=[],
                        metavar=("BENCH", "FOLDER", "NAME", "COMMAND"),
                        help="take the curve of BENCH from another run folder, made by COMMAND")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--out", type=Path, default=Path("doc/datasheet.rst"))
    args = parser.parse_args(argv)

    try:
        if not args.run.is_dir():
            raise DatasheetError(f"{args.run}: no such run folder")
        config = read_config(args.config)
        pending = read_pending(args.pending)
        rows = collect(args.run, config)
        run = Run(args.run, args.name, args.command)
        curve_runs = {}
        for bench, folder, name, command in args.curve:
            if bench not in {curve[1] for curve in CURVES}:
                raise DatasheetError(f"--curve: no curve of bench {bench}")
            if not Path(folder).is_dir():
                raise DatasheetError(f"{folder}: no such run folder")
            curve_runs[bench] = Run(Path(folder), name, command)
        text = write(rows, config, pending, run, curve_runs, args.commit, args.plots)
    except DatasheetError as error:
        print(f"datasheet.py: error: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"datasheet in {args.out}, {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
