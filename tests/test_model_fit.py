import os
import subprocess
import sys

import numpy as np
import pytest

import model_bench as bench
import model_fit as fit
from conftest import ROOT, write_wrdata
from patro_measure import MeasureError

DEVICE = {"kp": 0.04, "vtp": 0.58, "vsub": 0.07, "lambda": 0.035, "alpha": 0.3, "beta": 2.0}


def device_curves(params):
    vsg = np.tile(np.arange(0.0, 2.2, 0.01), 7)
    vsd = np.repeat([0.1, 0.3, 0.6, 1.0, 1.4, 1.8, 2.2], 220)
    current = fit.pass_current(vsg, vsd, params["kp"], params["vtp"], params["vsub"], params["lambda"],
                               params["alpha"], params["beta"])
    return vsg, vsd, current


# Pass device

def test_square_law_device_is_recovered():
    params, rms = fit.fit_pass(*device_curves(DEVICE))
    assert rms < 1e-4
    for name, value in DEVICE.items():
        assert params[name] == pytest.approx(value, rel=1e-3), name


def test_device_with_a_different_exponent_is_recovered():
    other = dict(DEVICE, beta=2.2, kp=0.03)
    params, _ = fit.fit_pass(*device_curves(other))
    assert params["beta"] == pytest.approx(2.2, rel=1e-3)
    assert params["kp"] == pytest.approx(0.03, rel=1e-3)


def test_device_fit_refuses_a_curve_it_cannot_follow():
    vsg, vsd, current = device_curves(DEVICE)
    bent = current * (1 + 0.3 * np.sin(8 * vsg))
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_pass(vsg, vsd, bent)


def test_device_fit_needs_both_regions():
    vsg, vsd, current = device_curves(DEVICE)
    keep = vsd >= 1.0
    with pytest.raises(fit.FitError, match="ten of each"):
        fit.fit_pass(vsg[keep], vsd[keep], current[keep])


# Transconductances

def test_slope_of_a_known_curve():
    x = np.linspace(-0.2, 0.2, 401)
    y = 3e-6 + 2e-4 * x + 5e-3 * x ** 3
    assert fit.slope_at(x, y) == pytest.approx(2e-4, rel=1e-3)


@pytest.mark.parametrize("high, low", [(60e-6, 20e-6), (20e-6, 60e-6)])
def test_limited_curve_is_recovered_in_both_orders(high, low):
    x = np.linspace(-1.0, 1.0, 2001)
    y = 0.4e-6 + fit.limited(x, 3e-4, high, low)
    gain, got_high, got_low, bend = fit.fit_limited(x, y, "test", within=0.25)
    assert gain == pytest.approx(3e-4, rel=1e-3)
    assert got_high == pytest.approx(high, rel=1e-3)
    assert got_low == pytest.approx(low, rel=1e-3)
    assert bend == 0


def test_bent_curve_is_recovered():
    x = np.linspace(-1.5, 1.5, 3001)
    y = fit.limited(x, 3e-4, 150e-6, 120e-6, expand=6.0)
    gain, high, low, bend = fit.fit_limited(x, y, "test", expand=True, within=0.25)
    assert (gain, high, low, bend) == pytest.approx((3e-4, 150e-6, 120e-6, 6.0), rel=1e-2)


def test_limited_curve_is_smooth_at_zero():
    x = np.array([-1e-6, 0.0, 1e-6])
    y = fit.limited(x, 2e-4, 50e-6, 5e-6)
    assert y[2] - y[1] == pytest.approx(y[1] - y[0], rel=1e-6)


def test_limited_fit_refuses_a_falling_curve():
    x = np.linspace(-0.25, 0.25, 501)
    with pytest.raises(fit.FitError, match="does not rise"):
        fit.fit_limited(x, -fit.limited(x, 3e-4, 5e-5, 5e-5), "test")


def test_limited_fit_refuses_a_curve_it_cannot_follow():
    x = np.linspace(-0.25, 0.25, 501)
    with pytest.raises(fit.FitError, match="residual"):
        fit.fit_limited(x, 1e-4 * x + 3e-5 * np.sin(40 * x), "test")


def test_sense_law_is_recovered():
    s = np.array([0.3e-3, 1e-3, 3e-3, 10e-3, 16e-3])
    q = fit.sense_law(s, 40e-6, 150e-6, 1.5e-3)
    q0, qm, qs = fit.fit_sense_law(s, q, "test")
    assert (q0, qm, qs) == pytest.approx((40e-6, 150e-6, 1.5e-3), rel=1e-3)


def test_kick_is_recovered():
    vsg = np.linspace(0.0, 1.0, 501)
    current = 220e-6 * 0.5 * (1 - np.tanh((vsg - 0.5) / 0.03))
    assert fit.fit_kick(vsg, current) == pytest.approx((220e-6, 0.5, 0.03), rel=1e-3)


# Capacitances and dynamics

def test_ramp_capacitance():
    t = np.linspace(0, 200e-9, 2001)
    volts = np.interp(t, [0, 100e-9, 120e-9, 200e-9], [1.2, 1.2, 1.3, 1.3])
    current = 1e-6 + 5.5e-12 * np.gradient(volts, t)
    assert fit.ramp_capacitance(t, current, 100e-9, 20e-9, 0.1) == pytest.approx(5.5e-12, rel=0.01)


def held_core(gate_total=7.8e-12, gate_vout=5.7e-12, v1_total=6.6e-12, v1_vout=6.0e-12, fb=0.42e-12):
    t = np.linspace(0, 9e-6, 90001)

    def ramp(start, step):
        return np.interp(t, [0, start, start + 20e-9, start + 0.5e-6, start + 0.52e-6, 9e-6], [0, 0, step, step, 0, 0])

    vg, vout, v1, vfb = ramp(5e-6, -0.05), ramp(6e-6, 0.1), ramp(7e-6, 0.05), ramp(8e-6, 0.05)
    gate = 0.1e-6 + gate_total * np.gradient(vg, t) - gate_vout * np.gradient(vout, t)
    v1_current = -2e-6 + v1_total * np.gradient(v1, t) - v1_vout * np.gradient(vout, t)
    return t, gate, v1_current, fb * np.gradient(vfb, t)


def test_held_capacitances_are_recovered():
    held = fit.held_capacitances(*held_core(), (5e-6, 6e-6, 7e-6, 8e-6), 20e-9)
    expected = {"gate_total": 7.8e-12, "gate_vout": 5.7e-12, "v1_total": 6.6e-12, "v1_vout": 6.0e-12,
                "fb": 0.42e-12}
    for name, value in expected.items():
        assert held[name] == pytest.approx(value, rel=0.01), name


def test_held_capacitances_refuse_a_share_above_the_total():
    with pytest.raises(MeasureError, match="above its total"):
        fit.held_capacitances(*held_core(gate_vout=8.5e-12), (5e-6, 6e-6, 7e-6, 8e-6), 20e-9)


def test_step_lag_is_recovered():
    t = np.linspace(0, 200e-9, 4001)
    start = 50e-9
    y = 2e-6 + 10e-6 * (1 - np.exp(-np.clip(t - start - 0.5e-9, 0, None) / 6e-9))
    assert fit.step_lag(t, y, start, 100e-9) == pytest.approx(6e-9, rel=1e-3)


def test_step_lag_of_a_falling_response():
    t = np.linspace(0, 200e-9, 4001)
    start = 50e-9
    y = 2e-6 - 10e-6 * (1 - np.exp(-np.clip(t - start - 0.5e-9, 0, None) / 3e-9))
    assert fit.step_lag(t, y, start, 100e-9) == pytest.approx(3e-9, rel=1e-3)


def test_coupling_is_recovered():
    t = np.linspace(0, 600e-9, 3001)
    drive = np.interp(t, [0, 100e-9, 120e-9, 600e-9], [2.26, 2.26, 2.21, 2.21])
    response = 0.99 + fit.coupled_response(t, drive, 0.28, 125e-9)
    assert fit.fit_coupling(t, drive, response) == pytest.approx((0.28, 125e-9), rel=1e-3)


def test_divider_is_recovered():
    frequency = np.logspace(3, 9, 121)
    response = fit.divider_response(frequency, 60e3, 60e3, 2e-12, 0.1e-12)
    params, ground = fit.fit_divider(frequency, response, 1 / 120e3)
    assert params["rdiv"] == pytest.approx(120e3, rel=1e-6)
    assert params["ratio"] == pytest.approx(0.5, rel=1e-3)
    assert params["cfb"] == pytest.approx(2e-12, rel=1e-3)
    assert ground == pytest.approx(0.1e-12, rel=1e-2)


# Comparator and enable

def pgood_ramp(up_first):
    t = np.linspace(0, 200e-6, 20001)
    if up_first:
        vout = np.interp(t, [0, 100e-6, 200e-6], [1.05, 1.15, 1.05])
    else:
        vout = np.interp(t, [0, 100e-6, 200e-6], [1.15, 1.05, 1.15])
    state = np.zeros_like(t)
    high = False
    for k, volts in enumerate(vout):
        high = volts > 1.09 if high else volts > 1.116
        state[k] = 1.2 if high else 0.0
    return t, vout, state


def test_thresholds_of_a_known_hysteresis():
    t, vout, pgood = pgood_ramp(up_first=True)
    rise, fall = fit.thresholds(t, vout, pgood, 0.6)
    assert rise == pytest.approx(1.116, abs=1e-4)
    assert fall == pytest.approx(1.09, abs=1e-4)


def test_thresholds_refuse_a_fall_before_the_rise():
    t, vout, pgood = pgood_ramp(up_first=False)
    with pytest.raises(MeasureError, match="rise once"):
        fit.thresholds(t, vout, pgood, 0.6)


@pytest.mark.parametrize("later", [40e-9, 250e-9])
def test_delay_between_edges(later):
    t = np.linspace(0, 1e-6, 10001)
    en = np.interp(t, [0, 100e-9, 105e-9, 1e-6], [0, 0, 1.2, 1.2])
    rdy = np.interp(t, [0, 100e-9 + later, 102e-9 + later, 1e-6], [0, 0, 3.0, 3.0])
    assert fit.delay(t, en, 0.6, rdy, 1.5, +1) == pytest.approx(later - 1.5e-9, abs=0.2e-9)


# Bench inputs

def model_columns(t):
    iload = np.interp(t, [0, 4e-6, 4.1e-6, 7e-6, 7.1e-6, 9e-6], [1e-3, 1e-3, 10e-3, 10e-3, 1e-3, 1e-3])
    vout = 1.2 - 0.1 * np.exp(-0.5 * ((t - 4.05e-6) / 15e-9) ** 2)
    vg = np.interp(t, [0, 4.02e-6, 4.06e-6, 7.02e-6, 7.1e-6, 9e-6], [2.26, 2.26, 1.9, 1.9, 2.26, 2.26])
    return {"time": t, "vout": vout, "vg": vg, "iload": iload, "iin": iload + 90e-6,
            "v(en)": np.interp(t, [0, 50e-9, 55e-9, 9e-6], [0, 0, 1.2, 1.2]), "v(pgood)": np.zeros_like(t)}


def test_load_step_of_a_known_dip(tmp_path):
    write_wrdata(tmp_path / "model.dat", model_columns(np.linspace(0, 9e-6, 9001)))
    _, step = bench.load_step(tmp_path, "model.dat")
    assert step.undershoot_mv == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("fault", ["missing", "nan", "cut"])
def test_bad_model_output_fails(tmp_path, fault):
    path = tmp_path / "model.dat"
    if fault != "missing":
        write_wrdata(path, model_columns(np.linspace(0, 9e-6, 9001)))
        lines = path.read_text().splitlines()
        if fault == "nan":
            lines[500] = lines[500].replace(lines[500].split()[1], "nan", 1)
        else:
            lines[-1] = lines[-1][:30]
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        bench.load_step(tmp_path, "model.dat")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError, match="no deck"):
        bench.run_deck(tmp_path, "nodeck.sp", [])


def test_bench_without_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "scripts/model_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "not set" in result.stderr
    assert " = " not in result.stdout
