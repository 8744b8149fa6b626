#!/usr/bin/env python3
"""Datasheet curves at one corner: loop gain over load, supply rejection, power-good thresholds.

Usage: plot_curves.py LOOPGAIN_BENCH PSRR_RUN PGOOD_RUN OUT_FOLDER [CORNER]

LOOPGAIN_BENCH is a loopgain bench folder holding CORNER_iload_* runs; the two
others are the run folders of one corner.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import patro_measure as measure
import run_source

LOADS_MA = (0.1, 0.3, 1, 3, 10)


def loopgain(bench, corner, out):
    runs = []
    for load in LOADS_MA:
        folder = bench / f"{corner}_iload_{load / 1e3:g}"
        data = measure.read_wrdata(folder / "loopgain.dat", ("frequency", "tr", "ti"))
        runs.append((load, folder, data))
    titles = {run_source.title(folder) for _, folder, _ in runs}
    if len(titles) != 1:
        raise measure.MeasureError(f"loopgain runs at {corner} differ in source: {'; '.join(sorted(titles))}")

    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 3.6), dpi=100, sharex=True)
    for load, _, data in runs:
        magnitude = np.hypot(data["tr"], data["ti"])
        gain.semilogx(data["frequency"], 20 * np.log10(magnitude), label=f"{load:g} mA")
        phase.semilogx(data["frequency"], measure.loop_phase(data["tr"] + 1j * data["ti"]))
    gain.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    gain.set_ylabel("|T| (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title(titles.pop())
    gain.legend(loc="lower left", fontsize=7, ncol=5)
    for axis in (gain, phase):
        axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loopgain.png")
    plt.close(figure)


def psrr(folder, out):
    data = measure.read_wrdata(folder / "psrr.dat", ("frequency", "rejection"))
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(data["frequency"], data["rejection"])
    axis.axvline(100e3, color="0.5", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.set_title(run_source.title(folder))
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "psrr.png")
    plt.close(figure)


def pgood(folder, out):
    data = measure.read_wrdata(folder / "pgood.dat", ("time", "vout", "pgood"))
    high = data["pgood"] > 0.5 * np.max(data["pgood"])
    if not high.any() or high.all():
        raise measure.MeasureError(f"{folder}: pgood never changes state")

    # vout against pgood, split into the up and down ramps at the top of vout
    top = int(np.argmax(data["vout"]))
    share = 100 * data["vout"] / 1.2
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(share[:top + 1], data["pgood"][:top + 1], label="vout rising")
    axis.plot(share[top:], data["pgood"][top:], label="vout falling", linestyle="--")
    axis.set_xlabel("vout (% of 1.2 V)")
    axis.set_ylabel("pgood (V)")
    axis.set_xlim(88, 96)
    axis.set_title(run_source.title(folder))
    axis.legend(loc="center right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "pgood.png")
    plt.close(figure)


def main():
    if len(sys.argv) not in (5, 6):
        raise measure.MeasureError("usage: plot_curves.py LOOPGAIN_BENCH PSRR_RUN PGOOD_RUN OUT_FOLDER [CORNER]")
    corner = sys.argv[5] if len(sys.argv) == 6 else "tt"
    out = Path(sys.argv[4])
    out.mkdir(parents=True, exist_ok=True)
    loopgain(Path(sys.argv[1]), corner, out)
    psrr(Path(sys.argv[2]), out)
    pgood(Path(sys.argv[3]), out)
    print(f"plots in {out}")


if __name__ == "__main__":
    measure.run_post(main)
