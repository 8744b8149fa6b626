#!/usr/bin/env python3
"""Wake-up after an off time, from the cycle bench."""

import patro_measure as measure


def main():
    folder = measure.run_folder()
    data = measure.read_wrdata(folder / "cycle.dat", ("time", "vout", "en"))
    cycle = measure.cycle_wake_up(data["time"], data["vout"], data["en"])
    print("\n".join(measure.figure_lines([
        ("vout_before_v", cycle.before_v),
        ("vout_restart_v", cycle.restart_v),
        ("vout_v", cycle.wake.vout_v),
        ("wake_us", cycle.wake.wake_us),
        ("overshoot_pct", cycle.wake.overshoot_pct),
    ])))


if __name__ == "__main__":
    measure.run_post(main)
