#!/usr/bin/env python3
"""PATRO model bench: block runs at the corner, the fit, and the model against the regulator."""

import json
import math
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

import model_fit as fit
import patro_measure as measure
from patro_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "model" / "patro.va"

# Pass currents of the amplifier's five gate levels, A
LEVELS = (0.3e-3, 1e-3, 3e-3, 10e-3, 16e-3)
LEVEL_NAMES = ("vg_a", "vg_b", "vg_c", "vg_d", "vg_e")
LEVEL_START = 3e-6
LEVEL_LENGTH = 20e-6
VREF = 0.6

# The loop's differential inputs stay within this in the load steps, V
INPUT_RANGE = 0.25

# amplifier strengths that follow the pass current, each fitted as q0 + qm tanh(s / qs)
LAWS = ("gm1", "i1dn", "i1up", "gmf", "ipd", "ipu", "xff", "gm5", "i5up", "i5dn", "iq")
VOUT = 1.2

def log(message):
    print(f"model_bench: {message}", file=sys.stderr)


# Runs

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD_LO")
    values = {name: os.environ.get(name, "") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    folder = Path(values["SIGNOFF_DIR"])
    header = Path(values["SIGNOFF_HEADER"])
    netlist = Path(values["SIGNOFF_NETLIST"])
    for path in (folder, header, netlist):
        if not path.exists():
            raise MeasureError(f"{path} does not exist")
    return folder, header, netlist, float(values["SIGNOFF_VDD"]), float(values["SIGNOFF_VDD_LO"])


def run_deck(folder, deck, outputs):
    """Copy a deck into the run folder, run ngspice on it and check that it wrote its outputs."""
    if not (DECKS / deck).is_file():
        raise MeasureError(f"no deck {DECKS / deck}")
    shutil.copy(DECKS / deck, folder / deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    begin = time.time()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log_path = folder / f"{Path(deck).stem}.log"
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode} on {deck}")
    measure.check_log(log_path)
    for name in outputs:
        if not (folder / name).is_file():
            raise MeasureError(f"{deck} wrote no {name}")
    log(f"{deck}: {time.time() - begin:.1f} s")


def spice_number(value):
    return f"{value:.6e}"


# Block runs

def pass_device(folder, vdd):
    sweeps = ("0.1", "0.3", "0.6", "1.0", "1.4", "1.8", "2.2")
    points = ("0.6", "0.8", "1.0", "1.2", "1.4")
    run_deck(folder, "pass.sp", [f"pass_vsd_{v}.dat" for v in sweeps] + [f"pass_cap_{v}.dat" for v in points])

    vsg, vsd, current = [], [], []
    leakage = None
    for value in sweeps:
        data = measure.read_wrdata(folder / f"pass_vsd_{value}.dat", ("v-sweep", "vsgate", "id"))
        vsg.append(data["vsgate"])
        vsd.append(np.full(data["id"].size, float(value)))
        current.append(data["id"])
        if value == sweeps[-1]:
            leakage = max(0.0, float(data["id"][0]))
    params, rms = fit.fit_pass(np.concatenate(vsg), np.concatenate(vsd), np.concatenate(current))

    # gate capacitances at the middle of the load range
    table = [measure.read_wrdata(folder / f"pass_cap_{value}.dat", ("frequency", "vsg_point", "cgg", "cgd", "cdd"))
             for value in points]
    at = np.array([float(np.mean(row["vsg_point"])) for row in table])
    low, high = (gate_for(params, current, vdd - VOUT) for current in (1e-3, 10e-3))
    middle = 0.5 * (low + high)
    cgg = float(np.interp(middle, at, [np.mean(row["cgg"]) for row in table]))
    cgd = float(np.interp(middle, at, [np.mean(row["cgd"]) for row in table]))
    cdd = float(np.interp(middle, at, [np.mean(row["cdd"]) for row in table]))
    params.update(cgs=cgg - max(cgd, 0.0), cgd=max(cgd, 0.0), cdb=max(cdd - max(cgd, 0.0), 0.0))
    return params, rms, leakage, middle


def gate_for(params, current, vsd):
    """vsg at which the model's pass device carries current at vsd."""
    def error(vsg):
        return fit.pass_current(vsg, vsd, params["kp"], params["vtp"], params["vsub"],
                                params["lambda"], params["alpha"], params["beta"]) - current
    return brentq(error, 0.0, 3.0, xtol=1e-6)


def saturation_current(params, vsg):
    """The model's sense variable: the pass current without channel-length modulation."""
    return params["kp"] * fit.overdrive(vsg, params["vtp"], params["vsub"]) ** params["beta"]


def amplifier(folder, vdd, vdd_lo, device, middle):
    gates = [vdd - gate_for(device, current, vdd - VOUT) for current in LEVELS]
    points = list(zip(LEVEL_NAMES, gates)) + [("vg_mid", vdd - middle)]
    (folder / "patro_points.spice").write_text(
        ".param " + " ".join(f"{name}={value:.4f}" for name, value in points) + "\n")
    run_deck(folder, "ea.sp", ["ea.dat"])
    columns = ("time", "v(en)", "v(en_hv)", "v(fb)", "v(vg)", "voff", "v(vcm)", "v(rdy)", "ramp", "vr",
               "ivg", "iv1", "iea", "ibias", "icm", "ifb")
    data = measure.read_wrdata(folder / "ea.dat", columns)
    t = data["time"]

    def window(start, stop):
        return (t > start) & (t < stop)

    # each gate level: stage 1 and feedforward over fb, second stage over V1
    rows = []
    for level in range(len(LEVELS)):
        start = LEVEL_START + level * LEVEL_LENGTH
        settled = window(start + 2e-6, start + 3e-6)
        vg = float(np.mean(data["v(vg)"][settled]))
        sweep = window(start + 4.05e-6, start + 11.95e-6)
        vid = VREF - data["v(fb)"][sweep]
        # stage 1 as current drawn from V1, feedforward as gate pull-down, second stage as pull-up
        gm1, i1dn, i1up, _ = fit.fit_limited(vid, -data["iv1"][sweep], f"stage 1 at level {level + 1}",
                                             within=INPUT_RANGE)
        gmf, ipd, ipu, xff = fit.fit_limited(vid, data["ivg"][sweep], f"feedforward at level {level + 1}",
                                             expand=True, within=INPUT_RANGE)
        # V1 within 0.2 V of vr only: further out the pull-up turns over at 0.3 mA on ff_hot
        second = window(start + 14.05e-6, start + 17.95e-6) & (np.abs(data["voff"]) <= 0.2)
        gm5, i5up, i5dn, _ = fit.fit_limited(data["voff"][second], -data["ivg"][second],
                                             f"second stage at level {level + 1}", within=INPUT_RANGE)
        rows.append({"s": float(saturation_current(device, vdd - vg)), "gm1": gm1, "i1dn": i1dn, "i1up": i1up,
                     "gmf": gmf, "ipd": ipd, "ipu": ipu, "xff": xff, "gm5": gm5, "i5up": i5up, "i5dn": i5dn,
                     "iq": float(np.mean(data["iea"][settled]))})

    params = {}
    sense = np.array([row["s"] for row in rows])
    for name in LAWS:
        # the bend is a second-order shape term and may peak between the levels
        bend = name == "xff"
        q0, qm, qs = fit.fit_sense_law(sense, [row[name] for row in rows], f"{name} over the pass current",
                                       falling=bend, limit=0.15 if bend else 0.05)
        params.update({f"{name}_0": q0, f"{name}_m": qm, f"{name}_s": qs})

    # start-up kick over the gate sweep at fb = vref
    sweep = window(106.2e-6, 115.8e-6)
    vsg = vdd - data["v(vg)"][sweep]
    pull = data["ivg"][sweep]
    pull = pull - float(pull[np.argmax(vsg)])
    params["ikick"], params["vkick"], params["wkick"] = fit.fit_kick(vsg, pull)

    # Cf and Cm from the vcm ramp. They stay on the schematic, so that the model
    # follows a change of either; the core run gives the other node capacitances.
    ramp = 20e-9
    params["cf"] = fit.ramp_capacitance(t, -data["ivg"], 124e-6, ramp, 0.1)
    params["cm"] = fit.ramp_capacitance(t, data["iv1"], 124e-6, ramp, 0.1)
    for name in ("cf", "cm"):
        if not params[name] > 0:
            raise MeasureError(f"{name} from its ramp is {params[name]:.3g} F")

    # vr after the gate ramp
    ramp_window = window(125.9e-6, 126.49e-6)
    params["k_vr"], params["tau_vr"] = fit.fit_coupling(t[ramp_window], data["v(vg)"][ramp_window],
                                                        data["vr"][ramp_window])

    # enable path: en to en_hv and rdy, rising and falling
    half_lo, half_in = 0.5 * vdd_lo, 0.5 * vdd
    to_shift = fit.delay(t, data["v(en)"], half_lo, data["v(en_hv)"], half_in, +1, after=1e-6)
    to_rdy = fit.delay(t, data["v(en)"], half_lo, data["v(rdy)"], half_in, +1, after=1e-6)
    to_off = fit.delay(t, data["v(en)"], half_lo, data["v(rdy)"], half_in, -1, after=127.9e-6)
    params["tau_shift"] = to_shift / math.log(2)
    params["tau_on"] = to_rdy / math.log(2)
    params["tau_off"] = to_off / math.log(2)

    # soft-start ramp rate after rdy
    rdy_time = measure.first_reach(t, data["v(rdy)"], 1e-6, half_in, +1)
    low = measure.first_reach(t, data["ramp"], rdy_time, 0.8, +1)
    high = measure.first_reach(t, data["ramp"], rdy_time, 1.6, +1)
    if low is None or high is None or not high > low:
        raise MeasureError("the soft-start ramp does not rise from 0.8 to 1.6 V after rdy")
    params["sr_ramp"] = 0.8 / (high - low)

    # currents: bias on, power-down of bias and amplifier, output discharge
    params["iq_bias"] = measure.window_mean(t, data["ibias"], 50e-6, 52e-6)
    powerdown = measure.window_mean(t, data["ibias"], 1e-6, 2e-6) + measure.window_mean(t, data["iea"], 1e-6, 2e-6)
    params["gdis"] = measure.window_mean(t, data["icm"], 1e-6, 2e-6) / VOUT
    return params, powerdown, rows


def core(folder, device):
    """Lags and node capacitances of the extracted core, where the wiring loads the inner nodes.

    Cf and Cm stay from the amplifier's schematic. The gate's and V1's capacitances
    to ground come from the core less their shares to vout, so neither holds Cf or Cm.
    """
    run_deck(folder, "core.sp", ["core.dat"])
    data = measure.read_wrdata(folder / "core.dat", ("time", "ivg", "iv1", "ifb", "v(rdy)"))
    t = data["time"]
    if not measure.window_mean(t, data["v(rdy)"], 4e-6, 5e-6) > 1.0:
        raise MeasureError("the core's bias is not ready before its ramps")
    held = fit.held_capacitances(t, data["ivg"], data["iv1"], data["ifb"], (5e-6, 6e-6, 7e-6, 8e-6), 20e-9)
    return {
        "cvg": max(held["gate_total"] - held["gate_vout"] - device["cgs"], 0.0),
        "c1": held["v1_total"] - held["v1_vout"],
        "tau_ff": fit.step_lag(t, data["ivg"], 9e-6, 100e-9),
        "tau_1": fit.step_lag(t, data["iv1"], 9e-6, 100e-9),
    }, held["fb"]


def comparator(folder, vdd_lo):
    run_deck(folder, "comparator.sp", ["comparator.dat"])
    columns = ("time", "v(en)", "v(vout)", "v(fb)", "v(pgood)", "idiv", "icmp")
    data = measure.read_wrdata(folder / "comparator.dat", columns)
    t = data["time"]
    ramps = t > 10e-6
    rise, fall = fit.thresholds(t[ramps], data["v(vout)"][ramps], data["v(pgood)"][ramps], 0.5 * vdd_lo)
    if not rise > fall:
        raise MeasureError(f"rising threshold {rise:.4f} V is not above falling threshold {fall:.4f} V")
    params = {"vrise": rise, "vfall": fall, "iq_cmp": measure.window_mean(t, data["icmp"], 4e-6, 6e-6)}
    return params, measure.window_mean(t, data["icmp"], 1e-6, 2e-6)


def divider(folder):
    run_deck(folder, "divider.sp", ["divider.dat"])
    data = measure.read_wrdata(folder / "divider.dat", ("frequency", "fb_re", "fb_im", "iout_re", "iout_im"))
    return fit.fit_divider(data["frequency"], data["fb_re"] + 1j * data["fb_im"], float(data["iout_re"][0]))


# Load step

def load_step(folder, name):
    data = measure.read_wrdata(folder / name, ("time", "vout", "vg", "iload", "iin") + (
        ("v(en)", "v(pgood)") if name == "model.dat" else ()))
    step = measure.load_step(data["time"], data["vout"], data["vg"], data["iload"])
    return data, step


def main():
    folder, header, netlist, vdd, vdd_lo = environment()
    (folder / "patro_header.spice").write_text(f".include {header}\n")
    (folder / "patro_cells.spice").write_text(f".include {netlist}\n")
    (folder / "patro_top.spice").write_text(f".include {ROOT / 'spice' / 'patro.spice'}\n")

    # block runs and fits
    begin = time.time()
    device, pass_rms, leakage, middle = pass_device(folder, vdd)
    amp, powerdown_ea, levels = amplifier(folder, vdd, vdd_lo, device, middle)
    wired, input_core = core(folder, device)
    compare, powerdown_cmp = comparator(folder, vdd_lo)
    string, string_ground = divider(folder)
    log(f"block runs and fits: {time.time() - begin:.1f} s")

    params = {}
    params.update(device)
    params.update(amp)
    params.update(wired)
    params.update(compare)
    params.update(string)
    params["cin"] = input_core + string_ground
    params["ioff"] = powerdown_ea + powerdown_cmp + leakage
    for key, value in params.items():
        if not math.isfinite(value):
            raise MeasureError(f"parameter {key} is not finite")
    (folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    (folder / "model_levels.json").write_text(json.dumps(levels, indent=1) + "\n")
    lines = [".model patro_va patro_model"] + [f"+ {key}={spice_number(value)}" for key, value in sorted(params.items())]
    (folder / "patro_model_params.spice").write_text("\n".join(lines) + "\n")

    # compile the model here, then run it and the regulator through the same step
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(folder / "patro.osdi")],
                            capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "patro.osdi").is_file():
        raise MeasureError(f"openvaf failed on {SOURCE.name} (exit {result.returncode})")
    run_deck(folder, "model.sp", ["model.dat"])
    run_deck(folder, "regulator.sp", ["regulator.dat"])

    model_data, model = load_step(folder, "model.dat")
    _, transistor = load_step(folder, "regulator.dat")

    # the model's own figures: wake-up and quiescent current at 1 mA before the step. A model
    # that still swings before the step (a Cf far too small, say) has no wake-up time, but
    # its step is still compared, so the agreement row fails rather than the run.
    t = model_data["time"]
    before = t < 3.9e-6
    swing = float(np.ptp(model_data["vout"][(t > 3.5e-6) & before]))
    settled = swing < 0.02 * VOUT
    iq = measure.window_mean(t, model_data["iin"] - model_data["iload"], 3.5e-6, 3.9e-6)
    figures = [
        ("undershoot_err_mv", abs(model.undershoot_mv - transistor.undershoot_mv)),
        ("overshoot_err_mv", abs(model.overshoot_mv - transistor.overshoot_mv)),
        ("transistor_undershoot_mv", transistor.undershoot_mv),
        ("model_undershoot_mv", model.undershoot_mv),
        ("transistor_overshoot_mv", transistor.overshoot_mv),
        ("model_overshoot_mv", model.overshoot_mv),
        ("model_swing_before_step_mv", swing * 1e3),
        ("model_settled", 1 if settled else 0),
    ]
    if settled:
        wake = measure.wake_up(t[before], model_data["vout"][before], model_data["v(en)"][before])
        figures += [("model_wake_us", wake.wake_us), ("model_vout_v", wake.vout_v)]
    else:
        log(f"the model still swings by {swing * 1e3:.1f} mV before the step, so it has no wake-up time")
    figures += [("model_iq_1ma_ua", iq * 1e6), ("pass_fit_rms_pct", pass_rms * 100)]
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_post(main)
