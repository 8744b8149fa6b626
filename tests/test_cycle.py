import math

import numpy as np
import pytest

import patro_measure as measure
from conftest import figures, last_outside, pwl, run_post, second_order_step, time_grid, write_wrdata
from patro_measure import MeasureError
from test_posts import empty, garbled, missing, not_finite, short_row, swapped_header

FIRST, OFF = 0.2e-6, 4e-6
EN_EDGE = 5e-9
AFTER = 4e-6


def cycle_waves(first=(0.5, 10e6), second=(0.7, 4e6), toff=1e-6, restart=0.3, level=1.2):
    """en on at FIRST, off at OFF, on again after toff; vout a second-order step after each rise.

    While en is low vout falls on a straight line from 1.2 V to restart. Also returns the
    second wake-up's vout as a function and the half-way time of the second rise.
    """
    again = OFF + toff
    stop = again + AFTER
    edges = (FIRST, FIRST + EN_EDGE, OFF, OFF + EN_EDGE, again, again + EN_EDGE)
    t = time_grid(stop, breakpoints=edges, largest=4e-9)
    en = pwl(t, [(0, 0), (FIRST, 0), (FIRST + EN_EDGE, level), (OFF, level), (OFF + EN_EDGE, 0),
                 (again, 0), (again + EN_EDGE, level), (stop, level)])

    start_middle = FIRST + EN_EDGE / 2
    off_middle = OFF + EN_EDGE / 2
    middle = again + EN_EDGE / 2

    def wake(time):
        zeta, natural = second
        return restart + (1.2 - restart) * second_order_step(np.asarray(time) - middle, zeta, natural)

    zeta, natural = first
    vout = 1.2 * second_order_step(t - start_middle, zeta, natural)
    falling = (t >= off_middle) & (t < middle)
    vout[falling] = 1.2 + (restart - 1.2) * (t[falling] - off_middle) / (middle - off_middle)
    vout[t >= middle] = wake(t[t >= middle])
    return t, vout, en, wake, middle


def peak_pct(zeta, restart):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) * (1.2 - restart) / 1.2


# Measurement

@pytest.mark.parametrize("zeta, restart, toff", [(0.5, 0.3, 0.2e-6), (0.7, 0.0, 1e-6), (0.6, 0.6, 5e-6)])
def test_second_rise_known_answer(zeta, restart, toff):
    natural = 4e6 / zeta
    t, vout, en, wake, middle = cycle_waves(second=(zeta, natural), toff=toff, restart=restart)
    cycle = measure.cycle_wake_up(t, vout, en)

    settle = last_outside(wake, 1.2, 0.02, middle, middle + AFTER) - middle
    assert cycle.wake.vout_v == pytest.approx(1.2, abs=1e-6)
    assert cycle.wake.wake_us == pytest.approx(settle * 1e6, rel=2e-3)
    assert cycle.wake.overshoot_pct == pytest.approx(peak_pct(zeta, restart), rel=2e-3)
    assert cycle.before_v == pytest.approx(1.2, abs=1e-6)
    assert cycle.restart_v == pytest.approx(restart, abs=1e-3)


@pytest.mark.parametrize("first, second", [((0.3, 12e6), (0.7, 6e6)), ((0.7, 6e6), (0.3, 12e6))])
def test_first_wake_never_counts(first, second):
    t, vout, en, wake, middle = cycle_waves(first=first, second=second, restart=0.0)
    cycle = measure.cycle_wake_up(t, vout, en)

    settle = last_outside(wake, 1.2, 0.02, middle, middle + AFTER) - middle
    assert cycle.wake.wake_us == pytest.approx(settle * 1e6, rel=2e-3)
    assert cycle.wake.overshoot_pct == pytest.approx(peak_pct(second[0], 0.0), rel=2e-3)


def test_en_that_never_falls():
    t, vout, _, _, _ = cycle_waves()
    en = pwl(t, [(0, 0), (FIRST, 0), (FIRST + EN_EDGE, 1.2), (t[-1], 1.2)])
    with pytest.raises(MeasureError, match="edges are: rise$"):
        measure.cycle_wake_up(t, vout, en)


def test_en_that_stays_off():
    t, vout, _, _, _ = cycle_waves()
    en = pwl(t, [(0, 0), (FIRST, 0), (FIRST + EN_EDGE, 1.2), (OFF, 1.2), (OFF + EN_EDGE, 0), (t[-1], 0)])
    with pytest.raises(MeasureError, match="edges are: rise, fall$"):
        measure.cycle_wake_up(t, vout, en)


def test_en_with_two_off_times():
    t, vout, en, _, _ = cycle_waves(toff=2e-6)
    en = np.where((t > OFF + 1e-6) & (t < OFF + 1.5e-6), 1.2, en)
    with pytest.raises(MeasureError, match="rise, fall, rise, fall, rise"):
        measure.cycle_wake_up(t, vout, en)


def test_output_not_settled_after_second_rise():
    t, vout, en, _, middle = cycle_waves()
    vout = np.where(t >= middle, np.clip(t - middle, 0, None) / 8e-6, vout)
    with pytest.raises(MeasureError, match="still outside"):
        measure.cycle_wake_up(t, vout, en)


# Post

def write_cycle(folder, **waves):
    t, vout, en, _, _ = cycle_waves(**waves)
    write_wrdata(folder / "cycle.dat", {"time": t, "vout": vout, "en": en})


def test_cycle_post(tmp_path):
    write_cycle(tmp_path, second=(0.5, 8e6), restart=0.3)
    result = run_post("cycle_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == ["vout_before_v", "vout_restart_v", "vout_v", "wake_us", "overshoot_pct"]
    assert printed["vout_before_v"] == pytest.approx(1.2, abs=1e-4)
    assert printed["vout_restart_v"] == pytest.approx(0.3, abs=2e-3)
    assert printed["vout_v"] == pytest.approx(1.2, abs=1e-4)
    assert printed["overshoot_pct"] == pytest.approx(peak_pct(0.5, 0.3), abs=0.01)
    assert 0.3 < printed["wake_us"] < 1.0


@pytest.mark.parametrize("fault", [missing, empty, garbled, short_row, swapped_header, not_finite])
def test_cycle_post_bad_file_fails(tmp_path, fault):
    write_cycle(tmp_path)
    fault(tmp_path / "cycle.dat")
    result = run_post("cycle_post.py", tmp_path)
    assert result.returncode != 0
    assert "cycle.dat" in result.stderr
    assert figures(result.stdout) == []


def test_cycle_post_without_signoff_dir_fails():
    result = run_post("cycle_post.py", None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_cycle_post_without_second_rise_fails(tmp_path):
    t, vout, _, _, _ = cycle_waves()
    en = pwl(t, [(0, 0), (FIRST, 0), (FIRST + EN_EDGE, 1.2), (OFF, 1.2), (OFF + EN_EDGE, 0), (t[-1], 0)])
    write_wrdata(tmp_path / "cycle.dat", {"time": t, "vout": vout, "en": en})
    result = run_post("cycle_post.py", tmp_path)
    assert result.returncode != 0
    assert "rise, fall" in result.stderr
    assert figures(result.stdout) == []
