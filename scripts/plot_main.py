#!/usr/bin/env python3
"""Plots of the main job: wake-up cases and load steps at one corner.

Usage: plot_main.py WAKEUP_RUN LOADSTEP_RUN OUT_FOLDER
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import patro_measure as measure
import run_source


def wakeup(folder, out):
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in (("wake_zero", "from 0 V"), ("wake_half", "from 0.6 V")):
        data = measure.read_wrdata(folder / f"{name}.dat", ("time", "vout", "en"))
        axis.plot(data["time"] * 1e6, data["vout"], label=label)
    axis.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.9", label="2% of 1.2 V")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("vout (V)")
    axis.set_title(run_source.title(folder))
    axis.legend(loc="lower right")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "wakeup.png")
    plt.close(figure)


def loadstep(folder, out):
    data = measure.read_wrdata(folder / "loadstep.dat", ("time", "vout", "vg", "iload"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), dpi=100, sharex=True)
    time = data["time"] * 1e6
    top.plot(time, data["vout"])
    top.set_ylabel("vout (V)")
    top.set_title(run_source.title(folder))
    top.grid(True, alpha=0.3)
    bottom.plot(time, data["iload"] * 1e3, color="C1")
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "loadstep.png")
    plt.close(figure)


def main():
    if len(sys.argv) != 4:
        raise measure.MeasureError("usage: plot_main.py WAKEUP_RUN LOADSTEP_RUN OUT_FOLDER")
    out = Path(sys.argv[3])
    out.mkdir(parents=True, exist_ok=True)
    wakeup(Path(sys.argv[1]), out)
    loadstep(Path(sys.argv[2]), out)
    print(f"plots in {out}")


if __name__ == "__main__":
    measure.run_post(main)
