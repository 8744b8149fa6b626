import math

import numpy as np
import pytest
from scipy.optimize import brentq

import patro_measure as measure
from conftest import (EDGE, EN_RISE, enable, last_outside, load_step_waves, poles_loop, poles_phase_deg,
                      pwl, ringing_waves, second_order_step, sweep, time_grid, unity_crossings)
from patro_measure import MeasureError


# Reading wrdata files

def test_read_ngspice_layout(tmp_path):
    path = tmp_path / "loopgain.dat"
    path.write_text(
        " frequency      tr             ti            \n"
        " 1.0000000e+03  9.9996052e-01 -6.2829373e-03 \n"
        " 2.0000000e+03  9.9984209e-01 -1.2564878e-02 \n")
    data = measure.read_wrdata(path, ("frequency", "tr", "ti"))
    assert data["frequency"].tolist() == [1e3, 2e3]
    assert data["ti"][0] == pytest.approx(-6.2829373e-03, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time vout\n", "header"),
    (" time vout en\n 0 0 0\n 1e-9 1\n", "fields"),
    (" time vout en\n", "fewer than two rows"),
    (" time vout en\n 0 0 0\n", "fewer than two rows"),
    (" time vout en\n 0 0 0\n 1e-9 0.1 x.2\n", "not a number"),
    (" time vout en\n 0 0 0\n 1e-9 nan 0\n", "not finite"),
    (" time vout en\n 0 0 0\n 1e-9 inf 0\n", "not finite"),
    (" time vout en\n 0 0 0\n 2e-9 0 0\n 1e-9 0 0\n", "backwards"),
    (" time en vout\n 0 0 0\n 1e-9 0 0\n", "header"),
    (" 0 0 0\n 1e-9 0 0\n", "header"),
])
def test_read_refuses_bad_files(tmp_path, text, message):
    path = tmp_path / "wake_zero.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message) as caught:
        measure.read_wrdata(path, ("time", "vout", "en"))
    assert "wake_zero.dat" in str(caught.value)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_wrdata(tmp_path / "loadstep.dat", ("time", "vout", "vg", "iload"))


# Signal helpers

def test_window_mean_is_time_weighted():
    # Samples crowd the start of the window, so a plain mean of them would read low.
    t = np.concatenate((np.linspace(0, 2e-7, 5, endpoint=False), np.linspace(2e-7, 3e-7, 1000, endpoint=False),
                        np.linspace(3e-7, 1e-6, 8)))
    ramp = t / 1e-6
    assert measure.window_mean(t, ramp, 2e-7, 8e-7) == pytest.approx(0.5, rel=1e-12)
    assert np.mean(ramp[(t >= 2e-7) & (t <= 8e-7)]) < 0.3


def test_window_mean_outside_data():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="outside"):
        measure.window_mean(t, t, -1e-7, 1e-7)


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 3.0, 4.0, 6.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    rising, _ = measure.crossings(t, y, 0.25, 1)
    falling, _ = measure.crossings(t, y, 0.25, -1)
    assert rising.tolist() == [0.25]
    assert falling.tolist() == [3.75]


def test_edges_of_a_pulse():
    t = time_grid(4e-6, breakpoints=(1e-6, 1.1e-6, 2e-6, 2.1e-6))
    current = pwl(t, [(0, 1e-3), (1e-6, 1e-3), (1.1e-6, 10e-3), (2e-6, 10e-3), (2.1e-6, 1e-3), (4e-6, 1e-3)])
    edges = measure.find_edges(t, current)
    assert [edge.rising for edge in edges] == [True, False]
    assert edges[0].time == pytest.approx(1.05e-6, rel=1e-9)
    assert edges[1].time == pytest.approx(2.05e-6, rel=1e-9)
    assert edges[0].start == pytest.approx(1e-6, abs=1e-15)
    assert edges[1].start == pytest.approx(2e-6, abs=1e-15)


def test_flat_signal_has_no_edge():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no step"):
        measure.find_edges(t, np.full_like(t, 1e-3), "iload")


# Loop gain

@pytest.mark.parametrize("points_per_decade", [20, 50])
def test_two_pole_margin(points_per_decade):
    gain, poles = 1000.0, (1e3, 1.5e6)
    f = sweep(points_per_decade)
    loop = poles_loop(f, gain, poles)
    margins = measure.loop_margins(f, loop.real, loop.imag)

    [unity] = unity_crossings(lambda x: abs(poles_loop(x, gain, poles)), 1, 1e9)
    expected = 180 + poles_phase_deg(unity, poles)
    assert 55 < expected < 65
    assert margins.pm_deg == pytest.approx(expected, abs=0.01)
    assert margins.ugf_hz == pytest.approx(unity, rel=1e-4)
    assert len(margins.crossing_hz) == 1
    assert margins.gm_db is None


def test_three_pole_margins():
    gain, poles = 1000.0, (1e3, 2e6, 5e6)
    f = sweep()
    loop = poles_loop(f, gain, poles)
    margins = measure.loop_margins(f, loop.real, loop.imag)

    [unity] = unity_crossings(lambda x: abs(poles_loop(x, gain, poles)), 1, 1e9)
    expected_pm = 180 + poles_phase_deg(unity, poles)
    f180 = brentq_phase(poles)
    expected_gm = -20 * math.log10(abs(poles_loop(f180, gain, poles)))
    assert 30 < expected_pm < 60 and 5 < expected_gm < 20
    assert margins.pm_deg == pytest.approx(expected_pm, abs=0.01)
    assert margins.ugf_hz == pytest.approx(unity, rel=1e-4)
    assert margins.gm_db == pytest.approx(expected_gm, abs=0.01)
    assert margins.gm_hz == pytest.approx(f180, rel=1e-4)


def brentq_phase(poles):
    return brentq(lambda f: poles_phase_deg(f, poles) + 180, 1e3, 1e9, rtol=1e-13)


def resonant_loop(f, gain=1000.0, pole=1e3, resonance=5e6, quality=10.0):
    x = np.asarray(f) / resonance
    return gain / (1 + 1j * np.asarray(f) / pole) / (1 - x ** 2 + 1j * x / quality)


def resonant_phase_deg(f, pole=1e3, resonance=5e6, quality=10.0):
    x = f / resonance
    return -math.degrees(math.atan(f / pole)) - math.degrees(math.atan2(x / quality, 1 - x ** 2))


def test_resonance_later_crossing_sets_margin():
    # A Q of 10 is about one sample wide at 50 points a decade, which limits
    # the margins to about half a degree.
    f = sweep(50)
    loop = resonant_loop(f)
    margins = measure.loop_margins(f, loop.real, loop.imag)

    expected = [(180 + resonant_phase_deg(x), x)
                for x in unity_crossings(lambda x: abs(resonant_loop(x)), 1, 1e9)]
    assert len(expected) == 3
    assert min(expected)[1] == expected[-1][1]
    assert expected[0][0] > 80 > 0 > expected[-1][0]
    assert len(margins.crossing_hz) == 3
    assert margins.margin_deg == pytest.approx([margin for margin, _ in expected], abs=1.0)
    assert margins.pm_deg == pytest.approx(expected[-1][0], abs=1.0)
    assert margins.ugf_hz == pytest.approx(expected[-1][1], rel=1e-3)


# A magnitude with a bump near 10 MHz gives three crossings. The phase is
# shaped separately so that either the first or the last has the least margin.

def bump_magnitude(f):
    f = np.asarray(f, float)
    single = 1000 / np.sqrt(1 + (f / 1e3) ** 2)
    return single * 10 ** (30 / 20 * np.exp(-0.5 * ((np.log10(f) - 7) / 0.15) ** 2))


def lag_first(f):
    f = np.asarray(f, float)
    return -np.degrees(np.arctan(f / 1e3)) - 70 * np.exp(-0.5 * ((np.log10(f) - 6) / 0.3) ** 2)


def lag_last(f):
    f = np.asarray(f, float)
    return -np.degrees(np.arctan(f / 1e3)) - 80 / (1 + np.exp(-(np.log10(f) - 7) / 0.05))


@pytest.mark.parametrize("phase, worst", [(lag_first, 0), (lag_last, 2)])
def test_smallest_margin_in_either_order(phase, worst):
    f = sweep(50)
    loop = bump_magnitude(f) * np.exp(1j * np.radians(phase(f)))
    margins = measure.loop_margins(f, loop.real, loop.imag)

    unity = unity_crossings(bump_magnitude, 1, 1e9)
    expected = [180 + float(phase(x)) for x in unity]
    assert len(unity) == 3
    assert int(np.argmin(expected)) == worst
    assert sorted(expected)[1] - min(expected) > 10
    assert margins.margin_deg == pytest.approx(expected, abs=0.05)
    assert margins.pm_deg == pytest.approx(expected[worst], abs=0.05)
    assert margins.ugf_hz == pytest.approx(unity[worst], rel=1e-4)


def test_positive_feedback_reads_negative_margin():
    gain, poles = 1000.0, (1e3, 1.5e6)
    f = sweep()
    loop = -poles_loop(f, gain, poles)
    margins = measure.loop_margins(f, loop.real, loop.imag)

    [unity] = unity_crossings(lambda x: abs(poles_loop(x, gain, poles)), 1, 1e9)
    assert margins.pm_deg == pytest.approx(poles_phase_deg(unity, poles), abs=0.01)
    assert margins.pm_deg < -90
    assert margins.gm_db == 0


def test_no_unity_crossing():
    f = sweep()
    loop = poles_loop(f, 0.5, (1e3,))
    with pytest.raises(MeasureError, match="never crosses"):
        measure.loop_margins(f, loop.real, loop.imag)


def test_gain_above_unity_at_top_of_sweep():
    f = sweep()
    loop = poles_loop(f, 1000.0, (1e3,)) * (1 + 1j * f / 1e7) ** 2
    with pytest.raises(MeasureError, match="beyond the sweep"):
        measure.loop_margins(f, loop.real, loop.imag)
    loop = poles_loop(f, 1e8, (1e3,))
    with pytest.raises(MeasureError, match="stays above"):
        measure.loop_margins(f, loop.real, loop.imag)


# Load step

def test_load_step_known_dip_and_peak():
    step = measure.load_step(*load_step_waves())
    assert step.undershoot_mv == pytest.approx(85.0, abs=0.01)
    assert step.overshoot_mv == pytest.approx(65.0, abs=0.01)


@pytest.mark.parametrize("dips", [
    ((2.1e-6, 120e-3), (3.5e-6, 80e-3)),
    ((2.1e-6, 80e-3), (3.5e-6, 120e-3)),
])
def test_deepest_dip_in_either_order(dips):
    step = measure.load_step(*load_step_waves(dips=dips))
    assert step.undershoot_mv == pytest.approx(125.0, abs=0.01)


@pytest.mark.parametrize("peaks", [
    ((5.1e-6, 90e-3), (6.5e-6, 40e-3)),
    ((5.1e-6, 40e-3), (6.5e-6, 90e-3)),
])
def test_highest_peak_in_either_order(peaks):
    step = measure.load_step(*load_step_waves(peaks=peaks))
    assert step.overshoot_mv == pytest.approx(95.0, abs=0.01)


def test_flat_output_reads_zero_not_negative():
    step = measure.load_step(*load_step_waves(dips=(), peaks=(), regulation=0.0))
    assert step.undershoot_mv == 0
    assert step.overshoot_mv == 0


def test_each_edge_against_its_own_settled_level():
    # The output rises 5 mV with load, so the step up reads as a rise and the
    # step down as a dip, each of 5 mV.
    step = measure.load_step(*load_step_waves(dips=(), peaks=(), regulation=-5e-3))
    assert step.undershoot_mv == pytest.approx(5.0, abs=0.01)
    assert step.overshoot_mv == pytest.approx(5.0, abs=0.01)


def test_ring_back_after_falling_edge_is_undershoot():
    # 60 mV peak after the step down, then a ring-back 150 mV under 1.2 V,
    # 145 mV under the 1.195 V settled before that edge.
    step = measure.load_step(*load_step_waves(peaks=((5.1e-6, 60e-3), (5.4e-6, -150e-3))))
    assert step.undershoot_mv == pytest.approx(145.0, abs=0.01)
    assert step.overshoot_mv == pytest.approx(65.0, abs=0.01)


def test_rebound_after_rising_edge_is_overshoot():
    step = measure.load_step(*load_step_waves(dips=((2.1e-6, 80e-3), (2.4e-6, -100e-3))))
    assert step.undershoot_mv == pytest.approx(85.0, abs=0.01)
    assert step.overshoot_mv == pytest.approx(95.0, abs=0.01)


@pytest.mark.parametrize("dip, ring_back, worst", [
    (120e-3, 100e-3, 125.0),
    (100e-3, 160e-3, 155.0),
])
def test_worst_dip_over_both_edges_in_either_order(dip, ring_back, worst):
    step = measure.load_step(*load_step_waves(dips=((2.1e-6, dip),), peaks=((5.3e-6, -ring_back),)))
    assert step.undershoot_mv == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("peak, rebound, worst", [
    (90e-3, 40e-3, 95.0),
    (40e-3, 110e-3, 105.0),
])
def test_worst_rise_over_both_edges_in_either_order(peak, rebound, worst):
    step = measure.load_step(*load_step_waves(peaks=((5.1e-6, peak),), dips=((2.4e-6, -rebound),)))
    assert step.overshoot_mv == pytest.approx(worst, abs=0.01)


@pytest.mark.parametrize("gate_fall, gate_rise", [(40e-9, 100e-9), (100e-9, 40e-9)])
def test_gate_slew_each_edge(gate_fall, gate_rise):
    step = measure.load_step(*load_step_waves(gate_fall=gate_fall, gate_rise=gate_rise))
    assert step.gate_fall.rate == pytest.approx(0.4 / gate_fall, rel=1e-6)
    assert step.gate_rise.rate == pytest.approx(0.4 / gate_rise, rel=1e-6)
    assert step.gate_fall.change == pytest.approx(-0.4, abs=1e-9)
    assert step.slew_ratio == pytest.approx(2.5, rel=1e-6)


def test_load_step_needs_falling_edge():
    t, vout, vg, iload = load_step_waves()
    keep = t < 4e-6
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.load_step(t[keep], vout[keep], vg[keep], iload[keep])


def test_gate_moving_the_wrong_way():
    t, vout, vg, iload = load_step_waves()
    with pytest.raises(MeasureError, match="vg rises"):
        measure.load_step(t, vout, 3.6 - vg, iload)


# Light-load ringing

@pytest.mark.parametrize("ratio", [0.2, 0.7])
def test_ring_ratio_of_damped_sinusoid(ratio):
    t, vout, iload, dip = ringing_waves(ratio)
    light = measure.light_step(t, vout, iload)
    assert light.ring_ratio == pytest.approx(ratio, rel=2e-3)
    assert light.undershoot_mv == pytest.approx(dip * 1e3, rel=1e-3)


def test_ring_ratio_stops_at_falling_edge():
    t, vout, iload, dip = ringing_waves(0.5, fall=8e-6)
    light = measure.light_step(t, vout, iload)
    assert light.ring_ratio == pytest.approx(0.5, rel=2e-3)


def test_ring_ratio_without_recrossing():
    t = time_grid(10e-6, breakpoints=(2e-6, 2.1e-6))
    iload = pwl(t, [(0, 0.1e-3), (2e-6, 0.1e-3), (2.1e-6, 0.2e-3), (10e-6, 0.2e-3)])
    tau = np.clip(t - 2e-6, 0, None) / 200e-9
    vout = 1.2 - 5e-3 * tau * np.exp(1 - tau)
    light = measure.light_step(t, vout, iload)
    assert light.ring_ratio == pytest.approx(0, abs=1e-6)
    assert light.undershoot_mv == pytest.approx(5.0, rel=1e-4)


# Wake-up

@pytest.mark.parametrize("zeta, start", [(0.5, 0.0), (0.8, 0.0), (0.5, 0.6)])
def test_second_order_wake_up(zeta, start):
    natural = 5e6 / zeta
    middle = EN_RISE + 2.5e-9

    def vout(time):
        return start + (1.2 - start) * second_order_step(np.asarray(time) - middle, zeta, natural)

    t = time_grid(6e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    wake = measure.wake_up(t, vout(t), enable(t))

    peak = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    settle = last_outside(vout, 1.2, 0.02, middle, 6e-6) - middle
    assert wake.vout_v == pytest.approx(1.2, abs=1e-6)
    assert wake.overshoot_pct == pytest.approx(100 * peak * (1.2 - start) / 1.2, rel=2e-3)
    assert wake.wake_us == pytest.approx(settle * 1e6, rel=2e-3)


@pytest.mark.parametrize("heights", [(60e-3, 40e-3), (40e-3, 60e-3)])
def test_wake_up_takes_last_excursion_and_highest_peak(heights):
    t = time_grid(5e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9, 2e-6, 3e-6))
    tau = np.clip(t - EN_RISE, 0, None)
    vout = 1.2 * (1 - np.exp(-tau / 50e-9))
    for center, height in zip((2e-6, 3e-6), heights):
        vout = vout + height * np.exp(-0.5 * ((t - center) / 30e-9) ** 2)
    wake = measure.wake_up(t, vout, enable(t))

    leave = 3e-6 + 30e-9 * math.sqrt(2 * math.log(heights[1] / 0.024))
    assert wake.wake_us == pytest.approx((leave - EN_RISE - 2.5e-9) * 1e6, rel=1e-3)
    assert wake.overshoot_pct == pytest.approx(100 * 60e-3 / 1.2, rel=1e-4)


def test_wake_up_no_overshoot_reads_zero():
    t = time_grid(5e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    vout = 1.2 * (1 - np.exp(-np.clip(t - EN_RISE, 0, None) / 100e-9))
    wake = measure.wake_up(t, vout, enable(t))
    assert wake.overshoot_pct == 0
    assert wake.wake_us == pytest.approx(100e-9 * math.log(50) * 1e6 - 2.5e-3, rel=1e-3)


def test_wake_up_needs_enable_edge():
    t = time_grid(3e-6)
    with pytest.raises(MeasureError, match="en has no step"):
        measure.wake_up(t, np.full_like(t, 1.2), np.zeros_like(t))


def test_wake_up_not_settled_at_end():
    t = time_grid(3e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    vout = np.clip(t - EN_RISE, 0, None) / 1.5e-6
    with pytest.raises(MeasureError, match="still outside"):
        measure.wake_up(t, vout, enable(t))


def test_wake_up_already_settled():
    t = time_grid(3e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    with pytest.raises(MeasureError, match="already within"):
        measure.wake_up(t, np.full_like(t, 1.2), enable(t))


def test_collapsed_output_is_refused():
    t = time_grid(3e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    with pytest.raises(MeasureError, match="final vout"):
        measure.wake_up(t, np.zeros_like(t), enable(t))


def test_ramp_overshoot():
    t = time_grid(20e-6)
    vin = np.clip(t / 10e-6, 0, 1) * 3.0
    vout = np.clip(vin - 0.2, 0, 1.2) + 30e-3 * np.exp(-0.5 * ((t - 12e-6) / 200e-9) ** 2)
    ramp = measure.ramp_up(t, vout)
    assert ramp.vout_v == pytest.approx(1.2, abs=1e-9)
    assert ramp.overshoot_pct == pytest.approx(2.5, rel=1e-4)


# Printing

def test_figure_lines_refuse_non_finite():
    assert measure.figure_lines([("pm_deg", 61.23456), ("crossings", 3)]) == ["pm_deg = 61.2346", "crossings = 3"]
    with pytest.raises(MeasureError, match="ugf_mhz"):
        measure.figure_lines([("pm_deg", 60.0), ("ugf_mhz", math.nan)])
