"""Measurements over the load trains and enable sequences run on the PATRO model."""

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import patro_measure as measure
from patro_measure import MeasureError

NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")
DECLARATION = re.compile(r"\bparameter\b(.*?);", re.S)
DECLARED = re.compile(r"(?:^|,)\s*([A-Za-z_][A-Za-z0-9_]*)\s*=")


# Input files

def read_params(path):
    """Model parameters from a flat JSON object of names and finite numbers."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        params = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise MeasureError(f"{path}: not a readable JSON file ({error})") from None
    if not isinstance(params, dict) or not params:
        raise MeasureError(f"{path}: expected a JSON object of parameter names and numbers")

    for name, value in params.items():
        if not NAME.match(name):
            raise MeasureError(f"{path}: '{name}' is not a parameter name")
        if value is None:
            raise MeasureError(f"{path}: {name} has no value")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise MeasureError(f"{path}: {name} is not a number ({value!r})")
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
    return {name: float(value) for name, value in params.items()}


def model_parameters(path):
    """Names declared with `parameter` in a Verilog-A source, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    names = []
    for body in DECLARATION.findall(text):
        body = re.sub(r"^\s*(?:real|integer|string)\b", "", body)
        names += [name for name in DECLARED.findall(body) if name not in names]
    if not names:
        raise MeasureError(f"{path}: no parameter declarations found")
    return names


def check_params(params, declared, source):
    """Fail on a parameter the model does not declare. Returns the declared ones left at their default."""
    unknown = [name for name in params if name not in declared]
    if unknown:
        raise MeasureError(f"{source} declares no parameter {', '.join(unknown)}")
    return [name for name in declared if name not in params]


def read_record(path, names, stop):
    """wrdata columns that must run to the end of the transient.

    The records run to millions of rows, so numpy parses them; the checks are
    those of patro_measure.read_wrdata, with the file's end and span added.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    with open(path, "rb") as file:
        header = file.readline().decode(errors="replace").split()
        file.seek(0, 2)
        if file.tell() == 0:
            raise MeasureError(f"{path}: file is empty")
        file.seek(-1, 2)
        if file.read(1) != b"\n":
            raise MeasureError(f"{path}: cut off (no line end after the last row)")
    if [name.lower() for name in header] != list(names):
        raise MeasureError(f"{path}: header is '{' '.join(header)}', expected '{' '.join(names)}'")

    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    if data.shape[1] != len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {len(names)}")
    if not np.all(np.isfinite(data)):
        row = int(np.nonzero(~np.all(np.isfinite(data), axis=1))[0][0])
        raise MeasureError(f"{path}, line {row + 2}: value is not finite")
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}, line {int(backwards[0]) + 3}: {names[0]} goes backwards")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: cut off at {data[-1, 0]:.6g} s, the run stops at {stop:.6g} s")
    return {name: data[:, column] for column, name in enumerate(names)}


# Shared helpers

def window_slice(t, start, stop):
    """Index range of t that covers [start, stop] with one sample either side."""
    first = max(int(np.searchsorted(t, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(t, stop, side="left")) + 1, t.size)
    return slice(first, last)


def average(t, y, start, stop):
    """Time-weighted mean of y over [start, stop]."""
    return measure.window_mean(t, y, start, stop)


def worst(items, key):
    """The item with the largest key, the first one on a tie; None when no item has a value."""
    best = None
    for item in items:
        value = key(item)
        if value is not None and (best is None or value > key(best)):
            best = item
    return best


# Load train

@dataclass
class Step:
    index: int
    time: float      # edge start, s
    before: float    # load before the edge, A
    after: float     # load after it, A
    dip_mv: float
    rise_mv: float


def train_steps(t, vout, iload, starts, levels, window=100e-9, tolerance=0.02):
    """Dip and rise after every edge of a load train, as patro_measure.load_step takes them.

    Each excursion is taken from the edge start to the next edge start (or the end
    of the run), against the output settled over the window before the edge. The
    load in the record must sit at the scheduled level before each edge, so that
    a record and a schedule that do not belong together fail.
    """
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    iload = np.asarray(iload, float)
    starts = [float(start) for start in starts]
    if len(levels) != len(starts) + 1:
        raise MeasureError(f"{len(starts)} edges need {len(starts) + 1} load levels, not {len(levels)}")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("edge times must increase")
    if starts and starts[-1] >= t[-1]:
        raise MeasureError(f"the last edge at {starts[-1]:.6g} s lies after the record")

    steps = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else float(t[-1])
        part = window_slice(t, start - window, stop)
        times, outputs, loads = t[part], vout[part], iload[part]

        held = measure.window_mean(times, loads, start - window, start)
        expected = levels[index]
        if abs(held - expected) > tolerance * abs(expected) + 1e-9:
            raise MeasureError(
                f"load before the edge at {start:.6g} s is {held:.4g} A, the schedule says {expected:.4g} A")

        settled = measure.window_mean(times, outputs, start - window, start)
        values = measure.segment(times, outputs, start, stop)[1]
        steps.append(Step(
            index=index,
            time=start,
            before=expected,
            after=levels[index + 1],
            dip_mv=max(0.0, settled - float(np.min(values))) * 1e3,
            rise_mv=max(0.0, float(np.max(values)) - settled) * 1e3,
        ))
    return steps


# Enable sequence

@dataclass
class OnPhase:
    index: int
    rise: float                 # en half-way, s
    end: float                  # start of en's fall, or the end of the run
    wake_us: float | None       # None when vout is still outside the band as en falls
    overshoot_pct: float
    rise_mv: float              # peak above the final output
    dip_mv: float | None        # below the final output once vout has reached it, else None
    pgood_judged: bool
    pgood_rose: bool


@dataclass
class Sequence:
    final_v: float
    phases: list


def band_entry(t, y, start, stop, final, band):
    """When y enters final +- band * final for good within [start, stop], as wake_up times it.

    Returns start when y stays inside the band over the whole window and None when
    it is still outside at stop.
    """
    part = window_slice(t, start, stop)
    times, values = measure.segment(t[part], y[part], start, stop)
    outside = np.nonzero(np.abs(values - final) > band * final)[0]
    if outside.size == 0:
        return start
    last = int(outside[-1])
    if last == times.size - 1:
        return None
    edge = final + np.sign(values[last] - final) * band * final
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def enable_sequence(t, vout, en, pgood, logic, window=200e-9, band=0.02, pgood_hold=200e-9):
    """Wake-up, excursions and power-good in every on-phase of an enable sequence.

    en must start low and end high. The final output is the mean over the last
    window of the run, so the last on-phase must be long enough to settle. The
    load is steady while en is high, so the rise is the wake-up's peak. The dip
    is taken only after vout first reaches the final output, so that the
    approach from below does not count, and an on-phase in which vout never
    reaches it has no dip. An on-phase is judged for power-good when vout has
    been settled for pgood_hold before en falls, and pgood must then cross half
    the logic supply upwards in it.
    """
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    pgood = np.asarray(pgood, float)
    edges = measure.find_edges(t, en, "en")
    pattern = [edge.rising for edge in edges]
    if not pattern or not pattern[0] or not pattern[-1] or any(a == b for a, b in zip(pattern, pattern[1:])):
        names = ", ".join("rise" if rising else "fall" for rising in pattern) or "none"
        raise MeasureError(f"en must alternate from a rise to a last rise, but its edges are: {names}")
    final = measure.final_value(t, vout, window)
    if edges[-1].time > t[-1] - window:
        raise MeasureError("the last on-phase is shorter than the settling window")

    phases = []
    for index, rise in enumerate(edges[0::2]):
        fall = edges[2 * index + 1] if 2 * index + 1 < len(edges) else None
        end = fall.start if fall else float(t[-1])
        part = window_slice(t, rise.time, end)
        times, values = measure.segment(t[part], vout[part], rise.time, end)
        peak = float(np.max(values))
        reached = measure.first_reach(times, values, rise.time, final, 1)
        dip = None if reached is None else max(0.0, final - float(np.min(values[times >= reached]))) * 1e3

        settle = band_entry(t, vout, rise.time, end, final, band)
        judged = settle is not None and end - settle >= pgood_hold
        rose = measure.crossings(t[part], pgood[part], 0.5 * logic, 1)[0].size > 0
        phases.append(OnPhase(
            index=index,
            rise=rise.time,
            end=end,
            wake_us=None if settle is None else (settle - rise.time) * 1e6,
            overshoot_pct=max(0.0, 100 * (peak - final) / final),
            rise_mv=max(0.0, peak - final) * 1e3,
            dip_mv=dip,
            pgood_judged=judged,
            pgood_rose=rose,
        ))
    return Sequence(final_v=final, phases=phases)
