#!/usr/bin/env python3
"""gm1, gmf and their ratio at three loads from the gmf bench."""

import numpy as np

import patro_measure as measure

LOADS = (("0p1ma", "0.1"), ("1ma", "1"), ("10ma", "10"))
COLUMNS = ("frequency", "gm1", "gm1q", "gmf", "gmfq", "vout_dc")

# The operating point must be the regulating one.
VOUT_RANGE = (1.1, 1.3)
QUADRATURE = 0.01


def transconductances(data, name):
    """gm1 and gmf in S at the lowest frequency of one load's file."""
    row = int(np.argmin(data["frequency"]))
    vout = data["vout_dc"][row]
    if not VOUT_RANGE[0] <= vout <= VOUT_RANGE[1]:
        raise measure.MeasureError(f"{name}: vout is {vout:.4g} V at the operating point, not regulating")

    values = []
    for real, quadrature in (("gm1", "gm1q"), ("gmf", "gmfq")):
        gm = data[real][row]
        if not gm > 0:
            raise measure.MeasureError(f"{name}: {real} is {gm:.4g} S, not in phase with the input")
        if abs(data[quadrature][row]) > QUADRATURE * gm:
            raise measure.MeasureError(f"{name}: {real} is not a low-frequency value (quadrature part too large)")
        values.append(gm)
    return tuple(values)


def main():
    folder = measure.run_folder()
    figures = []
    ratios = []
    for label, load in LOADS:
        name = f"gmf_{load}ma.dat"
        data = measure.read_wrdata(folder / name, COLUMNS)
        gm1, gmf = transconductances(data, name)
        ratios.append(gmf / gm1)
        figures += [(f"gm1_us_{label}", gm1 * 1e6), (f"gmf_us_{label}", gmf * 1e6), (f"gmf_ratio_{label}", gmf / gm1)]
    figures += [("gmf_ratio_min", min(ratios)), ("gmf_ratio_max", max(ratios))]
    print("\n".join(measure.figure_lines(figures)))


if __name__ == "__main__":
    measure.run_post(main)
