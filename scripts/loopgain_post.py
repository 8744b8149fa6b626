#!/usr/bin/env python3
"""Phase and gain margins from the loopgain bench."""

import patro_measure as measure


def main():
    folder = measure.run_folder()
    data = measure.read_wrdata(folder / "loopgain.dat", ("frequency", "tr", "ti"))
    margins = measure.loop_margins(data["frequency"], data["tr"], data["ti"])

    figures = [
        ("pm_deg", margins.pm_deg),
        ("ugf_mhz", margins.ugf_hz / 1e6),
        ("crossings", len(margins.crossing_hz)),
    ]
    if margins.gm_db is not None:
        figures.append(("gm_db", margins.gm_db))
    lines = measure.figure_lines(figures)

    if margins.gm_db is None:
        lines.append("no gain margin: the phase never reaches -180 deg in the sweep")
    print("\n".join(lines))


if __name__ == "__main__":
    measure.run_post(main)
