"""Fits of the PATRO model's parameters to the block runs."""

import math

import numpy as np
from scipy.optimize import least_squares

from patro_measure import MeasureError, crossings, first_reach, window_mean


class FitError(MeasureError):
    """A fit that did not converge or leaves too large a residual."""


def check_fit(result, name, residual, limit):
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    if not all(math.isfinite(value) for value in result.x):
        raise FitError(f"{name}: the fit gave a value that is not finite")
    if not residual <= limit:
        raise FitError(f"{name}: residual {residual:.3g} is above {limit:.3g}")


# Pass device

def overdrive(vsg, vtp, vsub):
    """Softplus overdrive: vsg - vtp well above threshold, exponential below it."""
    return vsub * np.logaddexp(0.0, (np.asarray(vsg, float) - vtp) / vsub)


def pass_current(vsg, vsd, kp, vtp, vsub, lam, alpha, beta):
    """The model's pass device, as written in patro.va."""
    vov = overdrive(vsg, vtp, vsub)
    vsd = np.asarray(vsd, float)
    return kp * vov ** beta * (1 + lam * np.abs(vsd)) * np.tanh(vsd / (alpha * vov + vsub))


def fit_pass(vsg, vsd, current, saturated=1.0, low=50e-6, high=30e-3, limit=0.02, knee_limit=0.2):
    """Pass device parameters from drain currents over vsg and vsd.

    kp, vtp, vsub, lambda and beta come from the points at vsd of saturated or
    more with currents from low to high, the operating range of the loop. The
    triode knee alpha is fitted to the points below saturated, in turn with the
    others. Both errors are relative. Returns the parameters and the rms error
    in saturation.
    """
    vsg = np.asarray(vsg, float)
    vsd = np.asarray(vsd, float)
    current = np.asarray(current, float)
    main = (vsd >= saturated) & (current >= low) & (current <= high)
    knee = (vsd < saturated) & (current >= low)
    if main.sum() < 10 or knee.sum() < 10:
        raise FitError(f"pass device: {main.sum()} points in saturation and {knee.sum()} below it, "
                       "ten of each needed")

    # The two fits share the device, so they alternate a fixed number of times.
    params = [0.02, 0.5, 0.05, 0.05, 2.0]
    alpha = 0.3
    for _ in range(4):
        def error(p):
            return pass_current(vsg[main], vsd[main], p[0], p[1], p[2], p[3], alpha, p[4]) / current[main] - 1

        result = least_squares(error, params, bounds=([1e-5, 0.0, 0.005, 0.0, 1.0], [10, 2.0, 0.5, 2.0, 3.0]),
                               x_scale=[0.01, 0.1, 0.01, 0.05, 0.1])
        rms = float(np.sqrt(np.mean(result.fun ** 2)))
        check_fit(result, "pass device in saturation", rms, limit)
        params = list(result.x)
        kp, vtp, vsub, lam, beta = (float(value) for value in result.x)

        def knee_error(p):
            return pass_current(vsg[knee], vsd[knee], kp, vtp, vsub, lam, p[0], beta) / current[knee] - 1

        bend = least_squares(knee_error, [alpha], bounds=([0.01], [10.0]))
        check_fit(bend, "pass device below saturation", float(np.sqrt(np.mean(bend.fun ** 2))), knee_limit)
        alpha = float(bend.x[0])
    return {"kp": kp, "vtp": vtp, "vsub": vsub, "lambda": lam, "alpha": alpha, "beta": beta}, rms


# Amplifier curves

def slope_at(x, y, at=0.0, half_width=0.02):
    """Slope of y over x at x = at, from a cubic through the points within half_width."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    near = np.abs(x - at) <= half_width
    if near.sum() < 5:
        raise MeasureError(f"fewer than five points within {half_width:g} of {at:g}")
    return float(np.polyfit(x[near] - at, y[near], 3)[2])


def limited(x, gain, high, low, expand=0.0):
    """A transconductance gain that saturates at +high for x > 0 and at -low for x < 0.

    expand (1/V^2) bends the curve upwards before it saturates, as the adaptive
    load does. Both halves are tanh curves with the same slope at zero, so the
    curve is smooth through the origin.
    """
    x = np.asarray(x, float)
    drive = gain * x * (1 + expand * x * x)
    return np.where(x >= 0, high * np.tanh(drive / high), low * np.tanh(drive / low))


def fit_limited(x, y, name, expand=False, within=None, limit=0.05):
    """gain, high, low and expand of a limited transconductance curve through the origin.

    y is taken after its value at x = 0 is removed. high and low are the
    largest currents that the sweep reaches on either side. gain, and expand
    when asked for, are fitted to the points with |x| up to within. The
    residual is the rms error over the largest |y| of those points.
    """
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    y = y - float(np.interp(0.0, x, y))
    if not (np.any(x > 0) and np.any(x < 0)):
        raise FitError(f"{name}: the sweep must cross zero")
    high = float(np.max(y[x > 0]))
    low = -float(np.min(y[x < 0]))
    if not (high > 0 and low > 0):
        raise FitError(f"{name}: the curve does not rise through zero")
    use = np.abs(x) <= within if within else np.ones(x.size, bool)
    span = float(np.max(np.abs(y[use])))
    gain = slope_at(x, y)
    if not gain > 0:
        raise FitError(f"{name}: the slope at zero is {gain:.3g}, not positive")

    def error(p):
        bend = p[1] if expand else 0.0
        return (limited(x[use], p[0] * gain, high, low, bend) - y[use]) / span

    result = least_squares(error, [1.0, 1.0], bounds=([0.2, 0.0], [5.0, 100.0]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    check_fit(result, name, rms, limit)
    bend = float(result.x[1]) if expand else 0.0
    return float(result.x[0] * gain), high, low, bend


def sense_law(s, q0, qm, qs):
    """q0 + qm tanh(s / qs): a strength that follows the pass current s up to a ceiling."""
    return q0 + qm * np.tanh(np.asarray(s, float) / qs)


def fit_sense_law(s, q, name, falling=False, limit=0.05):
    """q0, qm and qs of sense_law through points (s, q), residual relative to the largest q.

    qm is positive unless falling is set, which lets the strength fall with the load.
    """
    s = np.asarray(s, float)
    q = np.asarray(q, float)
    if s.size < 3 or np.any(s <= 0) or np.any(q < 0) or not np.max(q) > 0:
        raise FitError(f"{name}: needs three or more points with positive s and q")
    top = float(np.max(q))
    scale = float(np.max(s))

    def error(p):
        return (sense_law(s, p[0] * top, p[1] * top, p[2] * scale) - q) / top

    lowest = -50.0 if falling else 0.0
    result = least_squares(error, [0.1, 1.0, 0.3], bounds=([0.0, lowest, 1e-3], [2.0, 50.0, 1e3]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    check_fit(result, name, rms, limit)
    q0, qm, qs = result.x
    return float(q0 * top), float(qm * top), float(qs * scale)


def fit_kick(vsg, current, limit=0.05):
    """Start-up pull-down ikick (1 - tanh((vsg - vkick) / wkick)) / 2 over the gate sweep."""
    vsg = np.asarray(vsg, float)
    current = np.asarray(current, float)
    top = float(np.max(current))
    if not top > 0:
        raise FitError("kick: no pull-down current near vin")
    half = vsg[np.argmin(np.abs(current - 0.5 * top))]

    def error(p):
        return (p[0] * top * 0.5 * (1 - np.tanh((vsg - p[1]) / p[2])) - current) / top

    result = least_squares(error, [1.0, half, 0.02], bounds=([0.1, 0.0, 1e-3], [5.0, 3.0, 0.5]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    check_fit(result, "kick", rms, limit)
    return float(result.x[0] * top), float(result.x[1]), float(result.x[2])


def ramp_capacitance(t, current, ramp_start, ramp_time, step):
    """Capacitance from the current step while a node is ramped by step volts in ramp_time.

    The current in the second half of the ramp is compared with the current just before it.
    """
    before = window_mean(t, current, ramp_start - 0.2 * ramp_time, ramp_start)
    during = window_mean(t, current, ramp_start + 0.5 * ramp_time, ramp_start + 0.95 * ramp_time)
    return (during - before) * ramp_time / step


def held_capacitances(t, gate_current, v1_current, fb_current, ramps, ramp_time):
    """Node capacitances of the core with vg and V1 held, from its four 20 ns ramps.

    ramps holds the start times of the vg ramp (-50 mV), the vout ramp (+0.1 V),
    the V1 ramp (+50 mV) and the fb ramp (+50 mV). gate_current and v1_current
    are the currents that the holding sources deliver into vg and V1, and
    fb_current the current into fb. Returns the gate's total capacitance, its
    share to vout, V1's total, V1's share to vout and the fb capacitance.
    """
    gate_ramp, vout_ramp, v1_ramp, fb_ramp = ramps
    result = {
        "gate_total": ramp_capacitance(t, gate_current, gate_ramp, ramp_time, -0.05),
        "gate_vout": ramp_capacitance(t, -np.asarray(gate_current), vout_ramp, ramp_time, 0.1),
        "v1_total": ramp_capacitance(t, v1_current, v1_ramp, ramp_time, 0.05),
        "v1_vout": ramp_capacitance(t, -np.asarray(v1_current), vout_ramp, ramp_time, 0.1),
        "fb": ramp_capacitance(t, fb_current, fb_ramp, ramp_time, 0.05),
    }
    for name, value in result.items():
        if not value > 0:
            raise MeasureError(f"core capacitance {name} from its ramp is {value:.3g} F")
    if not (result["gate_total"] > result["gate_vout"] and result["v1_total"] > result["v1_vout"]):
        raise MeasureError("a held node's capacitance to vout is above its total")
    return result


# Divider

def divider_response(frequency, r_top, r_bottom, c_top, c_bottom):
    """fb over vout of two resistors with a capacitor across each."""
    s = 2j * math.pi * np.asarray(frequency, float)
    top = 1 / r_top + s * c_top
    bottom = 1 / r_bottom + s * c_bottom
    return top / (top + bottom)


def fit_divider(frequency, response, current, limit=0.02):
    """Total resistance, ratio and the two capacitances from the AC response at 1 V.

    current is the AC current from vout at the lowest frequency, which gives the
    total resistance.
    """
    frequency = np.asarray(frequency, float)
    response = np.asarray(response, complex)
    ratio = float(response[0].real)
    if not 0 < ratio < 1:
        raise FitError(f"divider: ratio {ratio:.4g} is not between 0 and 1")
    if not current > 0:
        raise FitError("divider: no current")
    total = 1 / current
    r_top, r_bottom = total * (1 - ratio), total * ratio

    def error(p):
        model = divider_response(frequency, r_top, r_bottom, p[0] * 1e-12, p[1] * 1e-12)
        return np.concatenate([(model - response).real, (model - response).imag])

    result = least_squares(error, [1.0, 0.1], bounds=([0.0, 0.0], [100.0, 100.0]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    check_fit(result, "divider", rms, limit)
    return {"rdiv": total, "ratio": ratio, "cfb": float(result.x[0] * 1e-12)}, float(result.x[1] * 1e-12)


# Comparator and enable

def thresholds(t, vout, pgood, level):
    """vout where pgood first rises through level, and where it next falls through it."""
    rises, _ = crossings(t, pgood, level, +1)
    falls, _ = crossings(t, pgood, level, -1)
    if rises.size != 1 or falls.size != 1 or not falls[0] > rises[0]:
        raise MeasureError(f"pgood must rise once and then fall once, but rises {rises.size} "
                           f"and falls {falls.size} times")
    return float(np.interp(rises[0], t, vout)), float(np.interp(falls[0], t, vout))


def delay(t, start_signal, start_level, end_signal, end_level, direction, after=0.0):
    """Time from start_signal crossing start_level to end_signal crossing end_level, both in direction."""
    begin = first_reach(t, start_signal, after, start_level, direction)
    if begin is None:
        raise MeasureError("the starting signal never crosses its level")
    end = first_reach(t, end_signal, begin, end_level, direction)
    if end is None:
        raise MeasureError("the following signal never crosses its level")
    return end - begin


# Dynamics

def step_lag(t, y, start, settle, edge=0.5e-9, limit=0.2):
    """Time constant of a first-order fit to y's response to a step at start.

    y is normalised between its mean before start and its mean over the last
    fifth of settle. The error is in units of that change. Most of it is the
    capacitive spike at the edge itself, hence the loose limit.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    before = window_mean(t, y, start - 20e-9, start)
    after = window_mean(t, y, start + 0.8 * settle, start + settle)
    if after == before:
        raise MeasureError(f"no response to the step at {start:.4g} s")
    inside = (t >= start) & (t <= start + settle)
    if inside.sum() < 8:
        raise MeasureError(f"fewer than eight samples in the step response at {start:.4g} s")
    elapsed = np.clip(t[inside] - start - edge, 0, None)
    shape = (y[inside] - before) / (after - before)

    def error(p):
        return 1 - np.exp(-elapsed / (p[0] * 1e-9)) - shape

    result = least_squares(error, [3.0], bounds=([0.01], [1e4]))
    check_fit(result, f"step response at {start:.4g} s", float(np.sqrt(np.mean(result.fun ** 2))), limit)
    return float(result.x[0] * 1e-9)


def coupled_response(t, drive, share, tau):
    """x with dx/dt = share d(drive)/dt - x / tau, from x = 0, exact for drive linear between samples."""
    t = np.asarray(t, float)
    drive = np.asarray(drive, float)
    x = np.zeros_like(t)
    for k in range(1, t.size):
        step = t[k] - t[k - 1]
        decay = math.exp(-step / tau)
        slope = share * (drive[k] - drive[k - 1]) / step
        x[k] = x[k - 1] * decay + slope * tau * (1 - decay)
    return x


def fit_coupling(t, drive, response, limit=0.1):
    """share and tau of a node that follows a fraction of drive's steps and recovers with tau.

    The response is taken against its first sample. The residual is in units
    of its largest excursion.
    """
    t = np.asarray(t, float)
    drive = np.asarray(drive, float)
    response = np.asarray(response, float) - float(response[0])
    span = float(np.max(np.abs(response)))
    if not span > 0:
        raise FitError("coupling: the node does not move")

    def error(p):
        return (coupled_response(t, drive, p[0], p[1] * 1e-9) - response) / span

    result = least_squares(error, [0.2, 50.0], bounds=([0.0, 0.1], [1.0, 1e5]))
    check_fit(result, "coupling", float(np.sqrt(np.mean(result.fun ** 2))), limit)
    return float(result.x[0]), float(result.x[1] * 1e-9)
