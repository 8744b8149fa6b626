"""Waveform measurements for the PATRO benches."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq


class MeasureError(Exception):
    """A measurement that cannot be made from the data it was given."""


# Data files

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column arrays keyed by the expected names.
    """
    path = Path(path)
    names = tuple(names)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: file is empty")

    header = [field.lower() for field in rows[0][1]]
    if header != list(names):
        raise MeasureError(f"{path}: header is '{' '.join(rows[0][1])}', expected '{' '.join(names)}'")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}, line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}, line {number}: value is not finite")
        values.append(row)

    data = np.array(values)
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        number = rows[1 + int(np.argmax(steps < 0)) + 1][0]
        raise MeasureError(f"{path}, line {number}: {names[0]} goes backwards")
    return {name: data[:, column] for column, name in enumerate(names)}


# Signal helpers

def check_log(path):
    """Fail on an ngspice log that reports an error or an aborted or interrupted analysis."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        lower = line.lower()
        if (lower.lstrip().startswith("error") or "timestep too small" in lower or "aborted" in lower
                or "simulation interrupted" in lower):
            raise MeasureError(f"{path}, line {number}: {line.strip()}")


def crossings(x, y, level, direction):
    """Interpolated x where y crosses level, rising (+1) or falling (-1)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if direction > 0:
        index = np.nonzero((y[:-1] < level) & (y[1:] >= level))[0]
    else:
        index = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index]), index


def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop] on a non-uniform grid."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if not stop > start:
        raise MeasureError(f"averaging window {start:.4g} s to {stop:.4g} s is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"averaging window {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({t[0]:.4g} s to {t[-1]:.4g} s)")
    times, values = segment(t, y, start, stop)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (stop - start))


def segment(t, y, start, stop):
    """Samples of y within [start, stop], with both ends interpolated."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return times, values


@dataclass
class Edge:
    time: float     # half-way crossing
    start: float    # last sample still at the old level
    rising: bool


def find_edges(t, y, name="signal", tolerance=0.01):
    """Edges of a two-level signal, found at the half-way level between its extremes.

    An edge starts at the last sample within tolerance (a fraction of the step)
    of the level it leaves.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    low = float(np.min(y))
    high = float(np.max(y))
    step = high - low
    if not step > 0.05 * max(abs(low), abs(high)):
        raise MeasureError(f"{name} has no step (it stays between {low:.4g} and {high:.4g})")
    level = 0.5 * (low + high)

    edges = []
    for direction in (1, -1):
        times, index = crossings(t, y, level, direction)
        old = low if direction > 0 else high
        for time, position in zip(times, index):
            steady = np.nonzero(np.abs(y[:position + 1] - old) <= tolerance * step)[0]
            if steady.size == 0:
                raise MeasureError(f"{name}: the edge at {time:.4g} s starts before the data")
            edges.append(Edge(float(time), float(t[steady[-1]]), direction > 0))
    return sorted(edges, key=lambda edge: edge.time)


def next_edge(edges, after, rising):
    for edge in edges:
        if edge.time > after and edge.rising == rising:
            return edge
    return None


def first_reach(t, y, start, level, direction):
    """First time at or after start when y reaches level going in direction."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    reached = np.nonzero((t >= start) & ((y - level) * direction >= 0))[0]
    if reached.size == 0:
        return None
    k = int(reached[0])
    if k == 0 or (y[k - 1] - level) * direction >= 0:
        return float(t[k])
    fraction = (level - y[k - 1]) / (y[k] - y[k - 1])
    return float(t[k - 1] + fraction * (t[k] - t[k - 1]))


# Loop gain

def bracket_root(curve, x, y, i, level):
    """Where curve meets level between x[i] and x[i + 1], whose samples y lie on either side."""
    return brentq(lambda point: float(curve(point)) - level, x[i], x[i + 1], xtol=1e-12)


@dataclass
class LoopMargins:
    crossing_hz: np.ndarray
    margin_deg: np.ndarray
    pm_deg: float
    ugf_hz: float
    gm_db: float | None
    gm_hz: float | None


def loop_phase(loop):
    """Unwrapped phase of T in degrees.

    A negative-feedback loop starts near 0 deg. The start is taken in
    [-270, 90) so that a polarity slip reads as -180 deg, never as +180.
    """
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase + (phase[0] + 270) % 360 - 270 - phase[0]


def loop_margins(frequency, real, imag):
    """Phase margin at every unity crossing of T, and the gain margin after the first."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(real, float) + 1j * np.asarray(imag, float)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and strictly increasing")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is exactly zero at some frequency")

    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(magnitude)

    phase = loop_phase(loop)

    # Splines in log frequency place a crossing far closer than straight lines
    # between samples do. A resonance with a Q near 10 still needs about 50
    # points a decade to hold its margin within a degree.
    gain_curve = CubicSpline(log_frequency, gain_db)
    phase_curve = CubicSpline(log_frequency, phase)

    # Unity crossings
    above = gain_db >= 0
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size == 0:
        where = "above" if above[0] else "below"
        raise MeasureError(f"|T| never crosses 1 (it stays {where} 1 over the sweep)")
    if above[-1]:
        raise MeasureError(
            f"|T| is still above 1 at {frequency[-1]:.4g} Hz, so a crossing may lie beyond the sweep")
    log_crossing = np.array([bracket_root(gain_curve, log_frequency, gain_db, i, 0.0) for i in index])
    margin = 180 + phase_curve(log_crossing)
    worst = int(np.argmin(margin))

    # Gain margin after the first crossing
    gm_db = gm_hz = None
    if margin[0] <= 0:
        gm_db, gm_hz = 0.0, float(10 ** log_crossing[0])
    else:
        later = np.nonzero((log_frequency > log_crossing[0]) & (phase <= -180))[0]
        if later.size:
            k = int(later[0])
            low = max(float(log_frequency[k - 1]), float(log_crossing[0]))
            x = brentq(lambda point: float(phase_curve(point)) + 180, low, log_frequency[k], xtol=1e-12)
            gm_db = -float(gain_curve(x))
            gm_hz = float(10 ** x)

    return LoopMargins(
        crossing_hz=10 ** log_crossing,
        margin_deg=margin,
        pm_deg=float(margin[worst]),
        ugf_hz=float(10 ** log_crossing[worst]),
        gm_db=gm_db,
        gm_hz=gm_hz,
    )


# Load step

@dataclass
class Slew:
    rate: float     # V/s, magnitude
    change: float   # settled level after minus before, V


def edge_slew(t, y, start, stop, window):
    """Slew of y across a step that starts at start and has settled by stop.

    The rate is 80% of the settled change over the time between its 10% and 90% points.
    """
    before = window_mean(t, y, start - window, start)
    after = window_mean(t, y, stop - window, stop)
    change = after - before
    if change == 0:
        raise MeasureError(f"no change between {start:.4g} s and {stop:.4g} s")
    direction = 1 if change > 0 else -1
    t10 = first_reach(t, y, start, before + 0.1 * change, direction)
    t90 = first_reach(t, y, start, before + 0.9 * change, direction)
    if t10 is None or t90 is None:
        raise MeasureError(f"the step after {start:.4g} s never reaches its 10% and 90% points")
    if not t90 > t10:
        raise MeasureError(f"the step after {start:.4g} s has no time between its 10% and 90% points")
    return Slew(0.8 * abs(change) / (t90 - t10), change)


@dataclass
class LoadStep:
    undershoot_mv: float
    overshoot_mv: float
    gate_fall: Slew
    gate_rise: Slew
    slew_ratio: float


def load_step(t, vout, vg, iload, window=100e-9):
    """Worst output dip and rise after either edge of a load step up and back down, and gate slew.

    Each excursion is taken against the output settled before the edge that
    precedes it, so a ring-back below the settled level after the falling edge
    counts as undershoot and a rebound after the rising edge as overshoot.
    """
    edges = find_edges(t, iload, "iload")
    rise = next_edge(edges, -math.inf, rising=True)
    if rise is None:
        raise MeasureError("iload has no rising edge")
    fall = next_edge(edges, rise.time, rising=False)
    if fall is None:
        raise MeasureError("iload has no falling edge after its rising edge")
    again = next_edge(edges, fall.time, rising=True)
    end = again.start if again else float(t[-1])

    # Dip and rise after each edge
    dips = []
    rises = []
    for start, stop in ((rise.start, fall.start), (fall.start, end)):
        settled = window_mean(t, vout, start - window, start)
        values = segment(t, vout, start, stop)[1]
        dips.append(settled - float(np.min(values)))
        rises.append(float(np.max(values)) - settled)

    # Gate slew each way
    gate_fall = edge_slew(t, vg, rise.start, fall.start, window)
    gate_rise = edge_slew(t, vg, fall.start, end, window)
    if gate_fall.change > 0:
        raise MeasureError("vg rises when the load steps up")
    if gate_rise.change < 0:
        raise MeasureError("vg falls when the load steps down")
    rates = sorted((gate_fall.rate, gate_rise.rate))

    return LoadStep(
        undershoot_mv=max(0.0, *dips) * 1e3,
        overshoot_mv=max(0.0, *rises) * 1e3,
        gate_fall=gate_fall,
        gate_rise=gate_rise,
        slew_ratio=rates[1] / rates[0],
    )


def ring_ratio(t, y, start, stop, final):
    """Second extremum of y about final divided by the first, after start.

    The first extremum is the largest excursion in [start, stop]. The ratio is
    0 when y does not cross final again after it.
    """
    _, values = segment(t, y, start, stop)
    error = values - final
    first = int(np.argmax(np.abs(error)))
    if error[first] == 0:
        raise MeasureError("the output does not move after the edge")
    sign = np.sign(error[first])

    crossed = np.nonzero(error[first:] * sign <= 0)[0]
    if crossed.size == 0:
        return 0.0
    begin = first + int(crossed[0])
    back = np.nonzero(error[begin:] * sign > 0)[0]
    finish = begin + int(back[0]) if back.size else error.size
    return float(np.max(np.abs(error[begin:finish])) / abs(error[first]))


@dataclass
class LightStep:
    undershoot_mv: float
    ring_ratio: float


def light_step(t, vout, iload, window=100e-9):
    """Dip and ringing after a small rising load step."""
    edges = find_edges(t, iload, "iload")
    rise = next_edge(edges, -math.inf, rising=True)
    if rise is None:
        raise MeasureError("iload has no rising edge")
    fall = next_edge(edges, rise.time, rising=False)
    end = fall.start if fall else float(t[-1])

    settled = window_mean(t, vout, rise.start - window, rise.start)
    lowest = float(np.min(segment(t, vout, rise.start, end)[1]))
    final = window_mean(t, vout, end - window, end)
    return LightStep(
        undershoot_mv=max(0.0, settled - lowest) * 1e3,
        ring_ratio=ring_ratio(t, vout, rise.start, end, final),
    )


# Wake-up

@dataclass
class WakeUp:
    vout_v: float
    wake_us: float | None
    overshoot_pct: float


def final_value(t, vout, window):
    final = window_mean(t, vout, t[-1] - window, t[-1])
    if not final > 0:
        raise MeasureError(f"final vout is {final:.4g} V, so no percentage of it can be taken")
    return final


def wake_up(t, vout, en, window=200e-9, band=0.02):
    """Time from en's rise until vout stays within band of its final value, and overshoot."""
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    edges = find_edges(t, en, "en")
    rise = next_edge(edges, -math.inf, rising=True)
    if rise is None:
        raise MeasureError("en has no rising edge")
    final = final_value(t, vout, window)

    # Last sample outside the band
    after = t >= rise.time
    outside = np.nonzero(after & (np.abs(vout - final) > band * final))[0]
    if outside.size == 0:
        raise MeasureError("vout is already within the band when en rises, so there is no wake-up to time")
    last = int(outside[-1])
    if last == t.size - 1:
        raise MeasureError("vout is still outside the band at the end of the run")
    edge = final + np.sign(vout[last] - final) * band * final
    fraction = (edge - vout[last]) / (vout[last + 1] - vout[last])
    settle = t[last] + fraction * (t[last + 1] - t[last])

    peak = float(np.max(segment(t, vout, rise.time, t[-1])[1]))
    return WakeUp(
        vout_v=final,
        wake_us=(settle - rise.time) * 1e6,
        overshoot_pct=max(0.0, 100 * (peak - final) / final),
    )


@dataclass
class Cycle:
    before_v: float
    restart_v: float
    wake: WakeUp


def cycle_wake_up(t, vout, en, window=200e-9, band=0.02):
    """Wake-up after en rises, falls and rises again, timed from the second rise.

    The data before the middle of the off time is cut away, so wake_up sees
    only the second rise and the settled output at the end of the run.
    """
    t = np.asarray(t, float)
    vout = np.asarray(vout, float)
    en = np.asarray(en, float)
    edges = find_edges(t, en, "en")
    pattern = [edge.rising for edge in edges]
    if pattern != [True, False, True]:
        names = ", ".join("rise" if rising else "fall" for rising in pattern) or "none"
        raise MeasureError(f"en must rise, fall and rise again, but its edges are: {names}")
    _, fall, rise = edges

    before = window_mean(t, vout, fall.start - window, fall.start)
    restart = float(np.interp(rise.time, t, vout))
    keep = t >= 0.5 * (fall.time + rise.start)
    return Cycle(before_v=before, restart_v=restart, wake=wake_up(t[keep], vout[keep], en[keep], window, band))


def ramp_up(t, vout, window=200e-9):
    """Final value and overshoot of vout over the whole run."""
    final = final_value(t, vout, window)
    peak = float(np.max(vout))
    return WakeUp(vout_v=final, wake_us=None, overshoot_pct=max(0.0, 100 * (peak - final) / final))


# Post scripts

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def figure_lines(figures, decimals=4):
    """Format (name, value) pairs as name = value lines, refusing any value that is not finite."""
    lines = []
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number ({value})")
        if isinstance(value, (int, np.integer)):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.{decimals}f}")
    return lines


def run_post(main):
    """Run a post's main and turn a MeasureError into a message and exit status 1."""
    script = Path(sys.argv[0]).name
    try:
        main()
    except MeasureError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        sys.exit(1)
