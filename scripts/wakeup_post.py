#!/usr/bin/env python3
"""Wake-up time, settled output and overshoot from the wakeup bench."""

import patro_measure as measure


def main():
    folder = measure.run_folder()
    lines = []

    # Enable cases
    for case in ("wake_zero", "wake_half"):
        data = measure.read_wrdata(folder / f"{case}.dat", ("time", "vout", "en"))
        wake = measure.wake_up(data["time"], data["vout"], data["en"])
        lines.append(f"from {case}")
        lines += measure.figure_lines([
            ("vout_v", wake.vout_v),
            ("wake_us", wake.wake_us),
            ("overshoot_pct", wake.overshoot_pct),
        ])

    # Supply ramp with en high
    data = measure.read_wrdata(folder / "wake_ramp.dat", ("time", "vout", "vin"))
    ramp = measure.ramp_up(data["time"], data["vout"])
    lines.append("from wake_ramp")
    lines += measure.figure_lines([
        ("vout_v", ramp.vout_v),
        ("overshoot_pct", ramp.overshoot_pct),
    ])

    print("\n".join(lines))


if __name__ == "__main__":
    measure.run_post(main)
