#!/usr/bin/env python3
"""Load trains and enable sequences of the lane on the PATRO Verilog-A model, run outside CI."""

import argparse
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

import sequence_measure as sequence
from crossings_table import table as rst_table
import patro_measure as measure
from patro_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "patro.limits.toml"
CONFIG = ROOT / "signoff" / "patro.toml"

# Load train
TRAIN_SEED = 7321
TRAIN_STEPS = 1000
LOAD_LOW, LOAD_HIGH = 0.1e-3, 10e-3
DWELL_SHORTEST, DWELL_LONGEST = 2e-6, 30e-6
TRAIN_FIRST_EDGE = 10e-6

# Enable sequences: periods, duty cycles, loads and cycle counts
PERIODS = ((4e-6, 50), (20e-6, 30), (200e-6, 20))
DUTIES = (0.25, 0.5, 0.9)
HEAVY_DUTY = 0.5
SEQUENCE_TAIL = 10e-6
PLOTTED_SEQUENCE = "20us_50pct_1mA"

EN_RISE = 1e-6
EN_EDGE = 5e-9
LOAD_EDGE = 100e-9
CLOAD = 200e-12

# Largest time steps. A dip or rise is the extreme of the samples, so the step
# bounds how far it can fall short of the real peak; coarser steps lost several
# millivolts on ringing after light-load steps. At 5 ns the train record has
# about two million rows.
TRAIN_MAX_STEP = 5e-9
SEQUENCE_MAX_STEP = 10e-9


class RunError(Exception):
    """A simulation that failed or could not be started."""


# Definitions

@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    vdd_lo: float


def read_corner(name, limits=LIMITS):
    """Supply, temperature and logic supply of a locked corner."""
    with open(limits, "rb") as file:
        corners = {corner["name"]: corner for corner in tomllib.load(file).get("corner", [])}
    if name not in corners:
        raise MeasureError(f"{limits} has no corner {name} (it has {', '.join(corners) or 'none'})")
    corner = corners[name]
    try:
        return Corner(name, float(corner["vdd"]), float(corner["temp"]), float(corner["params"]["vdd_lo"]))
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"{limits}: corner {name} lacks vdd, temp or params.vdd_lo") from None


def solver_options(config=CONFIG):
    with open(config, "rb") as file:
        options = tomllib.load(file).get("spice", {}).get("options", "")
    if not options:
        raise MeasureError(f"{config} has no [spice] options")
    return options


@dataclass
class Train:
    starts: list     # edge starts, s
    levels: list     # load before the first edge and after each edge, A
    stop: float


def load_train(seed=TRAIN_SEED, steps=TRAIN_STEPS):
    """Seeded train of load steps, levels and dwell times drawn log-uniformly."""
    rng = np.random.default_rng(seed)
    levels = np.exp(rng.uniform(math.log(LOAD_LOW), math.log(LOAD_HIGH), steps + 1))
    dwells = np.exp(rng.uniform(math.log(DWELL_SHORTEST), math.log(DWELL_LONGEST), steps))
    dwells = np.round(dwells, 9)
    starts = TRAIN_FIRST_EDGE + np.concatenate(([0.0], np.cumsum(dwells[:-1])))
    starts = np.round(starts, 9)
    return Train([float(x) for x in starts], [float(x) for x in levels], float(np.round(starts[-1] + dwells[-1], 9)))


@dataclass
class EnableSequence:
    name: str
    period: float
    duty: float
    load: float
    cycles: int

    @property
    def rises(self):
        return [EN_RISE + k * self.period for k in range(self.cycles + 1)]

    @property
    def stop(self):
        return EN_RISE + self.cycles * self.period + SEQUENCE_TAIL

    @property
    def span(self):
        """Whole periods, for the average input current."""
        return EN_RISE, EN_RISE + self.cycles * self.period


def enable_sequences():
    runs = []
    for period, cycles in PERIODS:
        for duty, load in [(duty, 1e-3) for duty in DUTIES] + [(HEAVY_DUTY, 10e-3)]:
            name = f"{period * 1e6:.0f}us_{duty * 100:.0f}pct_{load * 1e3:.0f}mA"
            runs.append(EnableSequence(name, period, duty, load, cycles))
    return runs


# Decks

# Recorded columns: vector saved, expression written
SAVED = {
    "vout": ("vout", None),
    "iload": ("ctl", "1m*v(ctl)"),
    "iin": ("vsup#branch", "-i(vsup)"),
    "enable": ("en", "v(en)"),
    "good": ("pgood", "v(pgood)"),
}
TRAIN_COLUMNS = ("vout", "iload", "iin")
SEQUENCE_COLUMNS = ("vout", "enable", "good", "iin")


def spice_number(value):
    return f"{value:.9g}"


def pwl(points, per_line=4):
    pairs = [f"{spice_number(t)} {spice_number(v)}" for t, v in points]
    lines = ["  ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return "pwl(\n+ " + "\n+ ".join(lines) + ")"


def train_points(train):
    points = [(0.0, train.levels[0] * 1e3)]
    for start, before, after in zip(train.starts, train.levels, train.levels[1:]):
        points += [(start, before * 1e3), (start + LOAD_EDGE, after * 1e3)]
    return points + [(train.stop, train.levels[-1] * 1e3)]


def enable_points(run, high):
    points = [(0.0, 0.0)]
    on = run.duty * run.period
    for index, rise in enumerate(run.rises):
        points += [(rise, 0.0), (rise + EN_EDGE, high)]
        if index < run.cycles:
            points += [(rise + on, high), (rise + on + EN_EDGE, 0.0)]
    return points + [(run.stop, high)]


def deck(title, corner, osdi, params, options, enable, control, stop, step, columns, record):
    model = "\n".join(f"+ {name}={spice_number(value)}" for name, value in params.items())
    lets = "\n".join(f"let {column} = {SAVED[column][1]}" for column in columns if SAVED[column][1])
    return f"""{title}
* Written by scripts/sequences.py
.param vdd={spice_number(corner.vdd)} vdd_lo={spice_number(corner.vdd_lo)}
.temp {spice_number(corner.temp)}
.options {options}

* supplies and reference through their source impedances
Vsup sup 0 {{vdd}}
Rsup sup vin 1
Vlo vdd_lo 0 {{vdd_lo}}
Vref ref 0 0.6
Rref ref vref 5k
Ven enp 0 {enable}
Ren enp en 1k

* load in mA from ctl, falling off below about 0.2 V
Vctl ctl 0 {control}
Bload vout 0 I = 1m*v(ctl)*tanh(max(v(vout), 0)/0.1)

* A model-only deck loads no kit models, so the 200 pF is a plain capacitor.
CL vout 0 {spice_number(CLOAD)}

Npatro vin 0 vout vref en vdd_lo pgood patro_va
.model patro_va patro_model
{model}

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save {' '.join(SAVED[column][0] for column in columns)}
tran 10n {spice_number(stop)} 0 {spice_number(step)}
{lets}
wrdata {record} {' '.join(columns)}
.endc
.end
"""


def train_deck(corner, osdi, params, options, train):
    return deck(f"PATRO model, train of {len(train.starts)} load steps, {corner.name}", corner, osdi, params, options,
                pwl([(0.0, 0.0), (EN_RISE, 0.0), (EN_RISE + EN_EDGE, corner.vdd_lo), (train.stop, corner.vdd_lo)]),
                pwl(train_points(train)), train.stop, TRAIN_MAX_STEP, TRAIN_COLUMNS, "train.dat")


def sequence_deck(corner, osdi, params, options, run):
    title = (f"PATRO model, enable every {run.period * 1e6:g} us at {run.duty * 100:g}% duty, "
             f"{run.load * 1e3:g} mA, {corner.name}")
    return deck(title, corner, osdi, params, options, pwl(enable_points(run, corner.vdd_lo)),
                f"dc {spice_number(run.load * 1e3)}", run.stop, SEQUENCE_MAX_STEP, SEQUENCE_COLUMNS, f"{run.name}.dat")


# Runs

def compile_model(source, folder):
    osdi = folder / "patro.osdi"
    osdi.unlink(missing_ok=True)
    result = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise RunError(f"openvaf failed on {source} (exit {result.returncode}), see {folder / 'openvaf.log'}")
    return osdi


def run_deck(folder, name):
    """Run one deck in batch mode. Returns the CPU seconds that ngspice took."""
    with open(folder / f"{name}.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise RunError(f"ngspice exited with {code} on {folder / name}.sp, see {name}.log")
    measure.check_log(folder / f"{name}.log")
    return usage.ru_utime + usage.ru_stime


def run_all(folder, names, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, folder, name) for name in names}
    failures = []
    seconds = {}
    for name, future in futures.items():
        try:
            seconds[name] = future.result()
        except (RunError, MeasureError, OSError) as error:
            failures.append(str(error))
    if failures:
        raise RunError("; ".join(failures))
    return seconds


def commit():
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise RunError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    return head + (" with local changes" if git("status", "--porcelain", "--untracked-files=no") else "")


# Measurements

def measure_train(folder, train):
    data = sequence.read_record(folder / "train.dat", ("time",) + TRAIN_COLUMNS, train.stop)
    t = data["time"]
    steps = sequence.train_steps(t, data["vout"], data["iload"], train.starts, train.levels)
    dip = sequence.worst(steps, lambda step: step.dip_mv)
    rise = sequence.worst(steps, lambda step: step.rise_mv)
    return {
        "steps": len(steps),
        "seed": TRAIN_SEED,
        "span_us": (train.stop - train.starts[0]) * 1e6,
        "rows": int(t.size),
        "iin_ma": sequence.average(t, data["iin"], train.starts[0], train.stop) * 1e3,
        "iload_ma": sequence.average(t, data["iload"], train.starts[0], train.stop) * 1e3,
        "worst_dip": asdict(dip),
        "worst_rise": asdict(rise),
    }


def measure_sequence(folder, run, corner):
    data = sequence.read_record(folder / f"{run.name}.dat", ("time",) + SEQUENCE_COLUMNS, run.stop)
    t = data["time"]
    result = sequence.enable_sequence(t, data["vout"], data["enable"], data["good"], corner.vdd_lo)
    if len(result.phases) != run.cycles + 1:
        raise MeasureError(f"{run.name}: {len(result.phases)} on-phases, the sequence has {run.cycles + 1}")

    phases = result.phases
    wake = sequence.worst(phases, lambda phase: phase.wake_us)
    dip = sequence.worst(phases, lambda phase: phase.dip_mv)
    rise = sequence.worst(phases, lambda phase: phase.rise_mv)
    judged = [phase for phase in phases if phase.pgood_judged]
    return {
        "name": run.name,
        "period_us": run.period * 1e6,
        "duty_pct": run.duty * 100,
        "load_ma": run.load * 1e3,
        "cycles": run.cycles,
        "rows": int(t.size),
        "final_v": result.final_v,
        "wake_us": wake.wake_us if wake else None,
        "wake_phase": wake.index if wake else None,
        "unsettled": [phase.index for phase in phases if phase.wake_us is None],
        "overshoot_pct": rise.overshoot_pct,
        "rise_mv": rise.rise_mv,
        "dip_mv": dip.dip_mv if dip else None,
        "iin_ma": sequence.average(t, data["iin"], *run.span) * 1e3,
        "pgood_judged": len(judged),
        "pgood_missed": [phase.index for phase in judged if not phase.pgood_rose],
    }


# Commands

def run_command(arguments):
    corner = read_corner(arguments.corner)
    folder = Path(arguments.out).resolve()
    named = Path(arguments.params).parent.name
    if named in corner_names() and named != corner.name:
        raise MeasureError(f"{arguments.params} lies in the folder of corner {named}, not {corner.name}")
    params = sequence.read_params(arguments.params)
    defaults = sequence.check_params(params, sequence.model_parameters(arguments.model), arguments.model)
    options = solver_options()
    made_at = commit()

    folder.mkdir(parents=True, exist_ok=True)
    for old in list(folder.glob("*.dat")) + list(folder.glob("*.log")) + [folder / "results.json"]:
        old.unlink(missing_ok=True)
    osdi = compile_model(Path(arguments.model).resolve(), folder)

    train = load_train()
    runs = enable_sequences()
    (folder / "train.sp").write_text(train_deck(corner, osdi, params, options, train))
    for run in runs:
        (folder / f"{run.name}.sp").write_text(sequence_deck(corner, osdi, params, options, run))
    seconds = run_all(folder, ["train"] + [run.name for run in runs], arguments.jobs)

    results = {
        "corner": asdict(corner),
        "model": str(arguments.model),
        "params": str(arguments.params),
        "defaults": defaults,
        "commit": made_at,
        "command": " ".join(["scripts/sequences.py"] + sys.argv[1:]),
        "cpu_s": seconds,
        "train": measure_train(folder, train),
        "sequences": [measure_sequence(folder, run, corner) for run in runs],
    }
    (folder / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(summary(results))
    return 0


def corner_names(limits=LIMITS):
    with open(limits, "rb") as file:
        return [corner["name"] for corner in tomllib.load(file).get("corner", [])]


def summary(results):
    train = results["train"]
    dip, rise = train["worst_dip"], train["worst_rise"]
    lines = [
        f"{results['corner']['name']}: train of {train['steps']} steps, worst dip {dip['dip_mv']:.1f} mV at step "
        f"{dip['index']}, worst rise {rise['rise_mv']:.1f} mV at step {rise['index']}, "
        f"input {train['iin_ma']:.3f} mA on average, {results['cpu_s']['train']:.0f} s CPU",
    ]
    for run in results["sequences"]:
        lines.append(
            f"  {run['name']}: wake-up {number(run['wake_us'], 3)} us, {len(run['unsettled'])} of "
            f"{run['cycles'] + 1} on-phases not settled, rise {run['rise_mv']:.1f} mV, dip "
            f"{number(run['dip_mv'], 1)} mV, input {run['iin_ma']:.3f} mA, pgood missed in "
            f"{len(run['pgood_missed'])} of {run['pgood_judged']}, {results['cpu_s'][run['name']]:.1f} s CPU")
    if results["defaults"]:
        lines.append(f"  model defaults kept for: {', '.join(results['defaults'])}")
    return "\n".join(lines)


def number(value, decimals):
    return "none" if value is None else f"{value:.{decimals}f}"


def read_results(folder):
    path = Path(folder) / "results.json"
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not readable ({error})") from None


def table_command(arguments):
    every = [read_results(folder) for folder in arguments.folders]
    commits = sorted({results["commit"] for results in every})
    blocks = [
        ".. Generated by scripts/sequences.py table (make sequences).",
        "",
        f"Model runs at commit {', '.join(commits)}, from {every[0]['model']} with the parameters that the "
        "model bench fitted at each corner. Every figure below comes from the model, not from the transistors.",
    ]
    for results in every:
        corner = results["corner"]
        train = results["train"]
        blocks += ["", f"{corner['name']} ({corner['vdd']:g} V, {corner['temp']:g} C, vdd_lo {corner['vdd_lo']:g} V)",
                   "-" * 60, "", f"Command: ``{results['command']}``", ""]
        rows = []
        for label, step, key in (("Worst dip", train["worst_dip"], "dip_mv"),
                                 ("Worst rise", train["worst_rise"], "rise_mv")):
            rows.append([label, f"{step[key]:.1f} mV", str(step["index"]),
                         f"{step['before'] * 1e3:.3g} to {step['after'] * 1e3:.3g} mA", f"{step['time'] * 1e6:.2f} us"])
        rows.append(["Average input current", f"{train['iin_ma']:.3f} mA", "", f"load {train['iload_ma']:.3f} mA",
                     f"{train['span_us'] / 1e3:.2f} ms"])
        blocks += [f"Train of {train['steps']} load steps (seed {train['seed']}):", "",
                   rst_table(["Figure", "Value", "Step", "Load", "Edge"], rows), ""]

        rows = []
        for run in results["sequences"]:
            unsettled = len(run["unsettled"])
            rows.append([
                f"{run['period_us']:g}", f"{run['duty_pct']:g}", f"{run['load_ma']:g}", str(run["cycles"]),
                number(run["wake_us"], 3), f"{unsettled} of {run['cycles'] + 1}",
                f"{run['rise_mv']:.1f}", number(run["dip_mv"], 1),
                f"{run['iin_ma']:.3f}",
                f"{run['pgood_judged'] - len(run['pgood_missed'])} of {run['pgood_judged']}",
            ])
        blocks += ["Enable sequences:", "", rst_table(
            ["Period (us)", "Duty (%)", "Load (mA)", "Cycles", "Wake-up (us)", "Not settled", "Rise (mV)",
             "Dip (mV)", "Input (mA)", "pgood rose"], rows)]
    print("\n".join(blocks))
    return 0


def plot_command(arguments):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(arguments.folder)
    results = read_results(folder)
    train = load_train(results["train"]["seed"])
    runs = {run.name: run for run in enable_sequences()}
    run = runs[PLOTTED_SEQUENCE]
    steps = sequence.read_record(folder / "train.dat", ("time",) + TRAIN_COLUMNS, train.stop)
    cycles = sequence.read_record(folder / f"{run.name}.dat", ("time",) + SEQUENCE_COLUMNS, run.stop)

    # window of the train around its worst dip
    edge = results["train"]["worst_dip"]["time"]
    start, stop = max(edge - 30e-6, 0.0), min(edge + 30e-6, train.stop)
    keep = (steps["time"] >= start) & (steps["time"] <= stop)
    shown = steps["time"][keep] * 1e6

    figure, axes = plt.subplots(2, 2, figsize=(9, 5), sharex="col")
    axes[0, 0].plot(shown, steps["vout"][keep], color="C0")
    axes[0, 0].set_ylabel("vout (V)")
    axes[0, 0].set_title(f"Load train around its worst dip, {results['corner']['name']}", fontsize=10)
    axes[1, 0].plot(shown, steps["iload"][keep] * 1e3, color="C1", label="load")
    axes[1, 0].plot(shown, steps["iin"][keep] * 1e3, color="C2", label="input", linewidth=0.8)
    axes[1, 0].set_ylabel("current (mA)")
    axes[1, 0].set_xlabel("time (us)")
    axes[1, 0].legend(fontsize=8)

    stop = EN_RISE + 5 * run.period
    keep = cycles["time"] <= stop
    shown = cycles["time"][keep] * 1e6
    axes[0, 1].plot(shown, cycles["vout"][keep], color="C0", label="vout")
    axes[0, 1].plot(shown, cycles["enable"][keep], color="C3", label="en", linewidth=0.8)
    axes[0, 1].plot(shown, cycles["good"][keep], color="C4", label="pgood", linestyle="--", linewidth=0.8)
    axes[0, 1].set_ylabel("V")
    axes[0, 1].set_title(f"Enable every {run.period * 1e6:g} us, {run.duty * 100:g}% on, "
                         f"{run.load * 1e3:g} mA", fontsize=10)
    axes[0, 1].legend(fontsize=8, loc="lower right")
    axes[1, 1].plot(shown, cycles["iin"][keep] * 1e3, color="C2")
    axes[1, 1].set_ylabel("input (mA)")
    axes[1, 1].set_xlabel("time (us)")
    for axis in axes.flat:
        axis.grid(alpha=0.3)
    figure.text(0.01, 0.005, f"Verilog-A model, commit {results['commit']}, scripts/sequences.py", fontsize=7,
                color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    Path(arguments.png).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=90)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("run", help="run the train and the sequences at one corner")
    run.add_argument("--model", required=True, help="Verilog-A source of patro_model")
    run.add_argument("--params", required=True, help="model_params.json from the model bench")
    run.add_argument("--corner", required=True)
    run.add_argument("--out", required=True)
    run.add_argument("-j", "--jobs", type=int, default=1)
    run.set_defaults(handler=run_command)

    table = commands.add_parser("table", help="reStructuredText table of the corners' results")
    table.add_argument("folders", nargs="+")
    table.set_defaults(handler=table_command)

    plot = commands.add_parser("plot", help="train window and one sequence")
    plot.add_argument("folder")
    plot.add_argument("png")
    plot.set_defaults(handler=plot_command)

    arguments = parser.parse_args()
    try:
        return arguments.handler(arguments)
    except (MeasureError, RunError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"sequences.py: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
