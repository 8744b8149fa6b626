"""Signals with known answers, and helpers to write them and run the posts."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]


# Files and posts

def write_wrdata(path, columns):
    """Write columns (a dict of name to array) as ngspice wrdata does with numdgt=7."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], float) for name in names])
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    for row in data:
        lines.append("".join(f"{value: .7e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, f"scripts/{script}"], cwd=ROOT, env=environment,
        capture_output=True, text=True, timeout=60)


def figures(output):
    """(name, value) pairs from the name = number lines of a post's output."""
    pairs = []
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            pairs.append((name.strip(), float(value)))
    return pairs


# Time grids

def time_grid(stop, breakpoints=(), seed=1, smallest=0.2e-9, largest=2e-9):
    """Random, non-uniform steps from 0 to stop, with the breakpoints added as samples."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < stop]
    return np.union1d(np.append(t, stop), np.asarray(breakpoints, float))


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, times, values)


# Loop gains

def sweep(points_per_decade=40):
    return np.logspace(0, 9, 9 * points_per_decade + 1)


def poles_loop(f, gain, poles_hz):
    loop = np.full(np.shape(f), gain, dtype=complex)
    for pole in poles_hz:
        loop = loop / (1 + 1j * np.asarray(f) / pole)
    return loop


def poles_phase_deg(f, poles_hz):
    return -sum(math.degrees(math.atan(f / pole)) for pole in poles_hz)


def unity_crossings(magnitude, low, high, points=200000):
    """Frequencies where magnitude(f) crosses 1 between low and high, to solver precision."""
    grid = np.logspace(math.log10(low), math.log10(high), points)
    level = np.log(magnitude(grid))
    index = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    return [brentq(lambda f: math.log(magnitude(f)), grid[i], grid[i + 1], xtol=1e-9, rtol=1e-13)
            for i in index]


# Step responses

def second_order_step(tau, zeta, natural):
    """Unit step response of a second-order low-pass with damping zeta < 1."""
    tau = np.asarray(tau, float)
    root = math.sqrt(1 - zeta ** 2)
    damped = natural * root
    after = np.clip(tau, 0, None)
    response = 1 - np.exp(-zeta * natural * after) * (
        np.cos(damped * after) + zeta / root * np.sin(damped * after))
    return np.where(tau > 0, response, 0.0)


def last_outside(signal, final, band, start, stop, points=2000000):
    """Last time in [start, stop] at which signal(t) is outside final +- band * final."""
    grid = np.linspace(start, stop, points)
    outside = np.nonzero(np.abs(signal(grid) - final) > band * final)[0]
    k = outside[-1]
    edge = band * final
    return brentq(lambda t: abs(float(signal(t)) - final) - edge, grid[k], grid[k + 1], xtol=1e-15)


# Load steps

RISE, FALL = 2e-6, 5e-6
EDGE = 100e-9


def load_step_waves(dips=((2.1e-6, 80e-3),), peaks=((5.1e-6, 60e-3),), gate_fall=40e-9, gate_rise=100e-9,
                    regulation=5e-3, stop=8e-6):
    """1 to 10 mA and back, with Gaussian dips and peaks on a load-regulation slope and linear gate ramps."""
    breaks = [RISE, RISE + EDGE, FALL, FALL + EDGE, RISE + 20e-9, RISE + 20e-9 + gate_fall,
              FALL + 20e-9, FALL + 20e-9 + gate_rise] + [c for c, _ in dips] + [c for c, _ in peaks]
    t = time_grid(stop, breakpoints=breaks)
    iload = pwl(t, [(0, 1e-3), (RISE, 1e-3), (RISE + EDGE, 10e-3), (FALL, 10e-3), (FALL + EDGE, 1e-3),
                    (stop, 1e-3)])
    vout = 1.2 - regulation * (iload - 1e-3) / 9e-3
    for center, depth in dips:
        vout = vout - depth * np.exp(-0.5 * ((t - center) / 15e-9) ** 2)
    for center, height in peaks:
        vout = vout + height * np.exp(-0.5 * ((t - center) / 15e-9) ** 2)
    vg = pwl(t, [(0, 2.0), (RISE + 20e-9, 2.0), (RISE + 20e-9 + gate_fall, 1.6), (FALL + 20e-9, 1.6),
                 (FALL + 20e-9 + gate_rise, 2.0), (stop, 2.0)])
    return t, vout, vg, iload


def ringing_waves(ratio, frequency=2e6, depth=10e-3, stop=10e-6, fall=None):
    """0.1 to 0.2 mA step and a damped sine whose extrema shrink by ratio. Also returns the first dip."""
    start = 2e-6
    breaks = [start, start + EDGE] + ([fall, fall + EDGE] if fall else [])
    t = time_grid(stop, breakpoints=breaks)
    points = [(0, 0.1e-3), (start, 0.1e-3), (start + EDGE, 0.2e-3)]
    if fall:
        points += [(fall, 0.2e-3), (fall + EDGE, 0.1e-3)]
    iload = pwl(t, points + [(stop, points[-1][1])])
    omega = 2 * math.pi * frequency
    decay = -omega * math.log(ratio) / math.pi
    tau = np.clip(t - start, 0, None)
    vout = 1.2 - depth * np.exp(-decay * tau) * np.sin(omega * tau)
    first = math.atan(omega / decay) / omega
    dip = depth * math.exp(-decay * first) * math.sin(omega * first)
    return t, vout, iload, dip


# Enable

EN_RISE = 1e-6


def enable(t, level=1.2):
    return pwl(t, [(0, 0), (EN_RISE, 0), (EN_RISE + 5e-9, level), (t[-1], level)])
