import json
import math
import subprocess
import sys

import numpy as np
import pytest

import patro_measure as measure
import sequence_measure as sequence
import sequences
from conftest import FALL, RISE, ROOT, last_outside, load_step_waves, pwl, second_order_step, time_grid, write_wrdata
from patro_measure import MeasureError
from test_posts import empty, garbled, missing, not_finite, short_row, swapped_header

CASES = ROOT / "tests" / "cases"
EDGE = 100e-9
EN_EDGE = 5e-9


def bump(t, center, height, width=15e-9):
    return height * np.exp(-0.5 * ((t - center) / width) ** 2)


# Load train

STAIRCASE = [  # load after the edge in A, dip and rise after the edge in V
    (10e-3, 80e-3, 5e-3),
    (0.1e-3, 2e-3, 60e-3),
    (3e-3, 30e-3, 1e-3),
    (0.5e-3, 4e-3, 25e-3),
    (9e-3, 70e-3, 0.0),
    (1e-3, 0.0, 45e-3),
]
FIRST_LOAD = 1e-3
REGULATION = 2.0   # V per A


def staircase():
    """Load steps every 3 us with a dip at 150 ns and a rise at 600 ns after each edge.

    The output follows the load on a load-regulation slope, so each dip and rise
    against the level before the edge is known exactly.
    """
    starts = [2e-6 + 3e-6 * k for k in range(len(STAIRCASE))]
    levels = [FIRST_LOAD] + [after for after, _, _ in STAIRCASE]
    stop = starts[-1] + 3e-6
    marks = [x for start in starts for x in (start, start + EDGE, start + 150e-9, start + 600e-9)]
    t = time_grid(stop, breakpoints=marks, largest=4e-9)

    points = [(0.0, FIRST_LOAD)]
    for start, before, after in zip(starts, levels, levels[1:]):
        points += [(start, before), (start + EDGE, after)]
    iload = pwl(t, points + [(stop, levels[-1])])
    vout = 1.2 - REGULATION * iload
    for start, (_, dip, rise) in zip(starts, STAIRCASE):
        vout = vout - bump(t, start + 150e-9, dip) + bump(t, start + 600e-9, rise)

    expected = []
    for before, (after, dip, rise) in zip(levels, STAIRCASE):
        settled = 1.2 - REGULATION * before
        lowest = min(settled, 1.2 - REGULATION * after - dip)
        highest = max(settled, 1.2 - REGULATION * after + rise)
        expected.append(((settled - lowest) * 1e3, (highest - settled) * 1e3))
    return t, vout, iload, starts, levels, expected


def test_staircase_known_dips_and_rises():
    t, vout, iload, starts, levels, expected = staircase()
    steps = sequence.train_steps(t, vout, iload, starts, levels)

    assert [step.index for step in steps] == list(range(len(STAIRCASE)))
    assert [step.time for step in steps] == starts
    for step, (dip, rise), before, after in zip(steps, expected, levels, levels[1:]):
        assert (step.before, step.after) == (before, after)
        assert step.dip_mv == pytest.approx(dip, abs=1e-6)
        assert step.rise_mv == pytest.approx(rise, abs=1e-6)


def test_train_steps_agree_with_load_step():
    t, vout, vg, iload = load_step_waves()
    steps = sequence.train_steps(t, vout, iload, [RISE, FALL], [1e-3, 10e-3, 1e-3])
    step = measure.load_step(t, vout, vg, iload)
    # load_step finds each edge start in the data, up to a sample after the scheduled one
    assert max(s.dip_mv for s in steps) == pytest.approx(step.undershoot_mv, abs=1e-3)
    assert max(s.rise_mv for s in steps) == pytest.approx(step.overshoot_mv, abs=1e-3)


def test_record_off_schedule_fails():
    t, vout, iload, starts, levels, _ = staircase()
    levels[3] *= 1.5
    with pytest.raises(MeasureError, match="schedule says"):
        sequence.train_steps(t, vout, iload, starts, levels)


def test_schedule_with_wrong_level_count_fails():
    t, vout, iload, starts, levels, _ = staircase()
    with pytest.raises(MeasureError, match="load levels"):
        sequence.train_steps(t, vout, iload, starts, levels[:-1])


# Worst of

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_larger(order):
    steps = [sequence.Step(0, 1e-6, 1e-3, 5e-3, 40.0, 12.0), sequence.Step(1, 4e-6, 5e-3, 0.2e-3, 25.0, 31.0)]
    steps = steps[::order]
    assert sequence.worst(steps, lambda step: step.dip_mv).index == 0
    assert sequence.worst(steps, lambda step: step.rise_mv).index == 1


@pytest.mark.parametrize("values, chosen", [([None, 0.8, 1.3], 2), ([1.3, None, 0.8], 0), ([0.8, 0.8], 0)])
def test_worst_skips_missing_and_keeps_the_first_tie(values, chosen):
    items = list(enumerate(values))
    assert sequence.worst(items, lambda item: item[1])[0] == chosen


def test_worst_of_nothing_is_none():
    assert sequence.worst([(0, None)], lambda item: item[1]) is None


# Enable sequences

RESTART = 0.3
PHASES = [  # on time, damping, natural frequency in rad/s, pgood held low
    (3e-6, 0.5, 8e6, False),
    (0.4e-6, 0.7, 6e6, False),     # too short to settle
    (3e-6, 0.6, 1e7, True),        # settled but pgood stays low
    (8e-6, 0.7, 8e6, False),       # last phase, en stays high
]
OFF = 1e-6


def enable_waves():
    """en pulses with a second-order wake-up from RESTART in each on-phase, a linear fall while off,
    and pgood rising 50 ns after vout settles. Also returns each phase's wake-up in us and its mid-rise.
    """
    rises = []
    time = 1e-6
    for on, *_ in PHASES:
        rises.append(time)
        time += on + OFF
    stop = rises[-1] + PHASES[-1][0]
    marks = [x for rise, (on, *_) in zip(rises, PHASES) for x in (rise, rise + EN_EDGE, rise + on, rise + on + EN_EDGE)]
    t = time_grid(stop, breakpoints=marks, largest=4e-9)

    points = [(0.0, 0.0)]
    for index, (rise, (on, *_)) in enumerate(zip(rises, PHASES)):
        points += [(rise, 0.0), (rise + EN_EDGE, 1.2)]
        if index < len(PHASES) - 1:
            points += [(rise + on, 1.2), (rise + on + EN_EDGE, 0.0)]
    en = pwl(t, points + [(stop, 1.2)])

    vout = np.zeros_like(t)
    pgood = np.zeros_like(t)
    wakes = []
    middles = []
    for index, (rise, (on, zeta, natural, held)) in enumerate(zip(rises, PHASES)):
        middle = rise + EN_EDGE / 2
        last = index == len(PHASES) - 1
        end = stop + 1e-6 if last else rise + on + EN_EDGE / 2
        next_middle = end if last else rises[index + 1] + EN_EDGE / 2

        def wake(x, middle=middle, zeta=zeta, natural=natural):
            return RESTART + (1.2 - RESTART) * second_order_step(np.asarray(x) - middle, zeta, natural)

        on_phase = (t >= middle) & (t < end)
        vout[on_phase] = wake(t[on_phase])
        off_phase = (t >= end) & (t < next_middle)
        at_fall = float(wake(end))
        vout[off_phase] = at_fall + (RESTART - at_fall) * (t[off_phase] - end) / (next_middle - end)

        settled = float(abs(wake(end) - 1.2)) <= 0.02 * 1.2
        settle = last_outside(wake, 1.2, 0.02, middle, end) if settled else None
        wakes.append((settle - middle) * 1e6 if settled else None)
        middles.append(middle)
        if settled and not held:
            pgood[(t >= settle + 50e-9) & (t < end)] = 1.2
    vout[t < middles[0]] = 0.0
    return t, vout, en, pgood, wakes


def peak_mv(zeta):
    return (1.2 - RESTART) * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)) * 1e3


def undershoot_mv(zeta):
    return (1.2 - RESTART) * math.exp(-2 * math.pi * zeta / math.sqrt(1 - zeta ** 2)) * 1e3


def test_enable_sequence_known_answers():
    t, vout, en, pgood, wakes = enable_waves()
    result = sequence.enable_sequence(t, vout, en, pgood, 1.2)

    assert result.final_v == pytest.approx(1.2, abs=1e-6)
    assert len(result.phases) == len(PHASES)
    assert wakes[1] is None and all(wake is not None for k, wake in enumerate(wakes) if k != 1)
    for phase, wake, (on, zeta, _, held) in zip(result.phases, wakes, PHASES):
        if wake is None:
            assert phase.wake_us is None and phase.dip_mv is None and not phase.pgood_judged
            continue
        assert phase.wake_us == pytest.approx(wake, rel=2e-3)
        assert phase.rise_mv == pytest.approx(peak_mv(zeta), rel=2e-3)
        assert phase.dip_mv == pytest.approx(undershoot_mv(zeta), rel=5e-3)
        assert phase.pgood_judged
        assert phase.pgood_rose is not held


def test_single_rise_agrees_with_wake_up():
    t = time_grid(6e-6, breakpoints=(1e-6, 1e-6 + EN_EDGE))
    middle = 1e-6 + EN_EDGE / 2
    vout = 0.6 * (1 + second_order_step(t - middle, 0.6, 8e6))
    en = pwl(t, [(0, 0), (1e-6, 0), (1e-6 + EN_EDGE, 1.2), (t[-1], 1.2)])
    [phase] = sequence.enable_sequence(t, vout, en, np.zeros_like(t), 1.2).phases
    wake = measure.wake_up(t, vout, en)
    assert phase.wake_us == pytest.approx(wake.wake_us, abs=1e-9)
    assert phase.overshoot_pct == pytest.approx(wake.overshoot_pct, abs=1e-9)
    assert not phase.pgood_rose


def test_enable_ending_low_fails():
    t, vout, en, pgood, _ = enable_waves()
    keep = t < 10e-6   # inside the last off time
    with pytest.raises(MeasureError, match="last rise"):
        sequence.enable_sequence(t[keep], vout[keep], en[keep], pgood[keep], 1.2)


# Average current

def test_average_of_square_wave_with_ramps():
    period, high, low, ramp = 2e-6, 3e-3, 1e-3, 10e-9
    points = [(0.0, low)]
    for k in range(5):
        start = k * period
        points += [(start + 0.5e-6, low), (start + 0.5e-6 + ramp, high), (start + 1e-6, high),
                   (start + 1e-6 + ramp, low)]
    marks = [x for x, _ in points]
    t = time_grid(5 * period, breakpoints=marks, largest=5e-9)
    iin = pwl(t, points + [(5 * period, low)])
    # each period: 0.5 us - ramp at high and two ramps at the middle value
    expected = low + (high - low) * 0.5e-6 / period
    assert sequence.average(t, iin, 0.0, 5 * period) == pytest.approx(expected, rel=1e-9)


def test_average_of_sine_over_whole_periods():
    t = time_grid(4e-6, largest=1e-9)
    iin = 2e-3 + 1e-3 * np.sin(2 * math.pi * t / 1e-6)
    assert sequence.average(t, iin, 0.0, 3e-6) == pytest.approx(2e-3, rel=1e-5)


# Records and logs

COLUMNS = ("time", "vout", "iload", "iin")


def write_record(path, stop=3e-6):
    t = time_grid(stop, largest=5e-9)
    write_wrdata(path, {"time": t, "vout": np.full_like(t, 1.2), "iload": np.full_like(t, 1e-3),
                        "iin": np.full_like(t, 1.03e-3)})
    return t


def test_record_reads_back(tmp_path):
    t = write_record(tmp_path / "train.dat")
    data = sequence.read_record(tmp_path / "train.dat", COLUMNS, 3e-6)
    assert list(data) == list(COLUMNS)
    assert data["time"] == pytest.approx(t, rel=1e-7, abs=1e-15)


@pytest.mark.parametrize("fault", [missing, empty, garbled, short_row, swapped_header, not_finite])
def test_bad_record_fails(tmp_path, fault):
    write_record(tmp_path / "train.dat")
    fault(tmp_path / "train.dat")
    with pytest.raises(MeasureError, match="train.dat"):
        sequence.read_record(tmp_path / "train.dat", COLUMNS, 3e-6)


def test_record_cut_mid_row_fails():
    with pytest.raises(MeasureError, match="cut off"):
        sequence.read_record(CASES / "sequence_cut.dat", COLUMNS, 3e-8)


def test_record_short_of_the_run_fails(tmp_path):
    write_record(tmp_path / "train.dat", stop=2e-6)
    with pytest.raises(MeasureError, match="cut off at"):
        sequence.read_record(tmp_path / "train.dat", COLUMNS, 3e-6)


def test_clean_log_passes():
    measure.check_log(CASES / "sequence_clean.log")


@pytest.mark.parametrize("name, text", [("sequence_error.log", "Error"), ("sequence_timestep.log", "Timestep too small")])
def test_failed_log_fails(name, text):
    with pytest.raises(MeasureError, match=text):
        measure.check_log(CASES / name)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.check_log(tmp_path / "train.log")


# Parameter files

def test_params_read():
    assert sequence.read_params(CASES / "sequence_params.json") == {"gm1": 4.2e-4, "itail": 6e-5, "stages": 2.0}


@pytest.mark.parametrize("name, message", [
    ("sequence_params_text.json", "itail is not a number"),
    ("sequence_params_null.json", "itail has no value"),
    ("sequence_params_cut.json", "not a readable JSON"),
    ("no_such_params.json", "not found"),
])
def test_bad_params_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        sequence.read_params(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("{}", "expected a JSON object"),
    ("[1e-3, 2e-3]", "expected a JSON object"),
    ('{"gm1": true}', "not a number"),
    ('{"gm1": NaN}', "not finite"),
    ('{"gm 1": 1.0}', "not a parameter name"),
])
def test_malformed_params_fail(tmp_path, text, message):
    (tmp_path / "model_params.json").write_text(text)
    with pytest.raises(MeasureError, match=message):
        sequence.read_params(tmp_path / "model_params.json")


def test_model_parameters_skip_comments():
    assert sequence.model_parameters(CASES / "sequence_model.va") == ["gm1", "itail", "stages", "cg", "tau_on",
                                                                      "tau_off"]


def test_params_against_model():
    declared = sequence.model_parameters(CASES / "sequence_model.va")
    defaults = sequence.check_params(sequence.read_params(CASES / "sequence_params.json"), declared, "model")
    assert defaults == ["cg", "tau_on", "tau_off"]
    with pytest.raises(MeasureError, match="declares no parameter tau_lag"):
        sequence.check_params(sequence.read_params(CASES / "sequence_params_unknown.json"), declared, "model")


# Definitions and decks

def test_train_is_seeded():
    train = sequences.load_train()
    again = sequences.load_train()
    other = sequences.load_train(sequences.TRAIN_SEED + 1)
    assert train == again and train.levels != other.levels
    assert len(train.starts) == sequences.TRAIN_STEPS and len(train.levels) == sequences.TRAIN_STEPS + 1
    assert min(train.levels) >= sequences.LOAD_LOW and max(train.levels) <= sequences.LOAD_HIGH
    dwells = np.diff(train.starts + [train.stop])
    assert dwells.min() >= sequences.DWELL_SHORTEST - 1e-9 and dwells.max() <= sequences.DWELL_LONGEST + 1e-9


def deck_lines(text):
    return [line for line in text.splitlines() if line.strip()]


def test_train_deck():
    corner = sequences.Corner("tt", 3.0, 27, 1.2)
    params = {"gm1": 4.2e-4, "itail": 6e-5}
    train = sequences.load_train()
    text = sequences.train_deck(corner, "patro.osdi", params, "method=gear", train)
    lines = deck_lines(text)

    assert lines[0].startswith("PATRO model") and lines[-1] == ".end"
    assert "Npatro vin 0 vout vref en vdd_lo pgood patro_va" in lines
    model = lines.index(".model patro_va patro_model")
    assert lines[model + 1:model + 3] == ["+ gm1=0.00042", "+ itail=6e-05"]
    assert {"pre_osdi patro.osdi", "set num_threads=1", ".temp 27", ".param vdd=3 vdd_lo=1.2"} <= set(lines)
    assert "wrdata train.dat vout iload iin" in lines

    control = text[text.index("Vctl ctl 0 pwl("):text.index("Bload")]
    numbers = [float(x) for x in control.replace("Vctl ctl 0 pwl(", "").replace("+", " ").replace(")", " ").split()]
    times = numbers[0::2]
    assert len(times) == 2 * sequences.TRAIN_STEPS + 2
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(train.stop)


def test_sequence_definitions():
    runs = sequences.enable_sequences()
    assert len({run.name for run in runs}) == len(runs) == 12
    for run in runs:
        points = sequences.enable_points(run, 1.2)
        times = [x for x, _ in points]
        assert all(later > earlier for earlier, later in zip(times[1:], times[2:]))
        assert sum(1 for (_, a), (_, b) in zip(points, points[1:]) if b > a) == run.cycles + 1
        assert points[-1] == (run.stop, 1.2)


def test_corner_from_lock():
    assert sequences.read_corner("ss_cold") == sequences.Corner("ss_cold", 2.7, -40.0, 1.08)
    with pytest.raises(MeasureError, match="no corner nokit"):
        sequences.read_corner("nokit")


def run_script(*arguments):
    return subprocess.run([sys.executable, "scripts/sequences.py", *arguments], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


@pytest.mark.parametrize("params, message", [
    ("sequence_params_text.json", "not a number"),
    ("sequence_params_unknown.json", "declares no parameter"),
    ("no_such_params.json", "not found"),
])
def test_run_stops_on_bad_params(tmp_path, params, message):
    result = run_script("run", "--model", str(CASES / "sequence_model.va"), "--params", str(CASES / params),
                        "--corner", "tt", "--out", str(tmp_path / "tt"))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "tt").exists()


def test_run_stops_on_params_of_another_corner(tmp_path):
    folder = tmp_path / "fit_ff_hot" / "spec" / "model" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "model_params.json").write_text(json.dumps({"gm1": 4e-4}))
    result = run_script("run", "--model", str(CASES / "sequence_model.va"), "--params",
                        str(folder / "model_params.json"), "--corner", "tt", "--out", str(tmp_path / "tt"))
    assert result.returncode != 0
    assert "corner ff_hot" in result.stderr


def test_table_without_results_fails(tmp_path):
    result = run_script("table", str(tmp_path))
    assert result.returncode != 0
    assert "results.json" in result.stderr
