#!/usr/bin/env python3
"""Bias start-up time and power-good levels from the startup bench."""

import numpy as np

import patro_measure as measure


def bias_settle(t, ibias, vin, window=200e-9, band=0.10, settled=0.99):
    """Time after vin settles until ibias stays within band of its final value."""
    t = np.asarray(t, float)
    ibias = np.asarray(ibias, float)
    final = measure.window_mean(t, ibias, t[-1] - window, t[-1])
    if not final > 0:
        raise measure.MeasureError(f"final bias current is {final:.4g} A, the bias did not start")
    vin_up = measure.first_reach(t, vin, t[0], settled * float(np.max(vin)), +1)
    if vin_up is None:
        raise measure.MeasureError("vin never settles")

    outside = np.nonzero(np.abs(ibias - final) > band * final)[0]
    if outside.size == 0:
        return vin_up, 0.0
    last = int(outside[-1])
    if last == t.size - 1:
        raise measure.MeasureError("the bias current is still outside the band at the end of the run")
    edge = final + np.sign(ibias[last] - final) * band * final
    fraction = (edge - ibias[last]) / (ibias[last + 1] - ibias[last])
    settle = t[last] + fraction * (t[last + 1] - t[last])
    return vin_up, max(0.0, settle - vin_up) * 1e6


def main():
    folder = measure.run_folder()

    data = measure.read_wrdata(folder / "startup.dat", ("time", "ibias", "vin", "pgood"))
    vin_up, bias_us = bias_settle(data["time"], data["ibias"], data["vin"])
    vin_start = measure.first_reach(data["time"], data["vin"], data["time"][0], 0.01 * float(np.max(data["vin"])), +1)
    during = (data["time"] >= vin_start) & (data["time"] <= vin_up)
    pgood_ramp = float(np.max(data["pgood"][during]))

    # second half of the run, once vdd_lo and en have settled
    novin = measure.read_wrdata(folder / "startup_novin.dat", ("time", "pgood"))
    late = novin["time"] >= 0.5 * novin["time"][-1]
    pgood_novin = float(np.max(novin["pgood"][late]))

    print("\n".join(measure.figure_lines([
        ("bias_us", bias_us),
        ("pgood_ramp_max_v", pgood_ramp),
        ("pgood_novin_max_v", pgood_novin),
    ])))


if __name__ == "__main__":
    measure.run_post(main)
