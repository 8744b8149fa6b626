#!/usr/bin/env python3
"""Load-step dip, peak, gate slew and light-load ringing from the loadstep bench."""

import patro_measure as measure


def main():
    folder = measure.run_folder()
    columns = ("time", "vout", "vg", "iload")
    heavy = measure.read_wrdata(folder / "loadstep.dat", columns)
    light = measure.read_wrdata(folder / "lightstep.dat", columns)

    step = measure.load_step(heavy["time"], heavy["vout"], heavy["vg"], heavy["iload"])
    small = measure.light_step(light["time"], light["vout"], light["iload"])

    print("\n".join(measure.figure_lines([
        ("undershoot_mv", step.undershoot_mv),
        ("overshoot_mv", step.overshoot_mv),
        ("slew_ratio", step.slew_ratio),
        ("light_undershoot_mv", small.undershoot_mv),
        ("light_ring_ratio", small.ring_ratio),
    ])))


if __name__ == "__main__":
    measure.run_post(main)
