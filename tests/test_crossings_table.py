import subprocess
import sys

import pytest

from conftest import ROOT

HOT = """\
bias ss_hot vdd=2.7: ib_s=2.325e-06, t_start=1.0181e-06, rdy_ns=310.48, shift_on_ns=3.305 and 9 more
wakeup ss_hot: vout_v=1.1990, wake_us=1.9612..1.9803, overshoot_pct=0.0100..0.2000
loopgain ss_hot iload=0.0001: pm_deg=104.2, ugf_mhz=0.33, crossings=1, gm_db=11.2
loopgain ss_hot iload=0.01: pm_deg=47.5, ugf_mhz=5.1, crossings=1, gm_db=9.9
row wakeup_time, met on the schematic: 1.9803 us (at most 2) at ss_hot; 2 values from 1.9612 to 1.9803
row loadstep_undershoot, missed on the schematic: 409.2 mV (at most 200) at ss_hot
row phase_margin, met on the schematic: 47.5 deg (at least 45) at ss_hot iload=0.01; 2 values from 47.5 to 104.2
row bias_enhv_off, met on the schematic: 8.52252e-10 (at most 0.1) at ss_hot vdd=3.3; 2 values
Not a sign-off. Schematic of patro_fbdiv, patro_pgood, patro_bias, patro_ea, patro_pass; runs in build/x/spec
"""

COLD = """\
wakeup ff_cold: vout_v=1.2010, wake_us=1.1000..1.2000, overshoot_pct=0.0100..0.0200
row wakeup_time, met on the schematic: 1.2 us (at most 2) at ff_cold; 2 values from 1.1 to 1.2
row loadstep_undershoot, met on the schematic: 150.5 mV (at most 200) at ff_cold
row phase_margin, met on the schematic: 52 deg (at least 45) at ff_cold iload=0.01; 2 values from 52 to 110
row bias_enhv_off, met on the schematic: 1e-09 (at most 0.1) at ff_cold vdd=3.3; 2 values
"""

CRASH = """\
pgood ss_hot: ngspice: Error: timestep too small; see build/x/spec/pgood/ss_hot/run.log
row pgood_rise, not measured: 1 of 1 runs gave no value: at ss_hot, ngspice: Error: timestep too small
row wakeup_time, met on the schematic: 1.9803 us (at most 2) at ss_hot
"""


def collect(tmp_path, logs):
    paths = []
    for name, text in logs.items():
        path = tmp_path / f"{name}.log"
        path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, "scripts/crossings_table.py", *paths], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def cells(output):
    lines = [line for line in output.splitlines() if line and not line.startswith("=")]
    return {line.split()[0]: line.split()[1:] for line in lines[1:]}


@pytest.mark.parametrize("order", [("ss_hot", "ff_cold"), ("ff_cold", "ss_hot")])
def test_verdicts_per_crossing_in_either_order(tmp_path, order):
    logs = {"ss_hot": HOT, "ff_cold": COLD}
    result = collect(tmp_path, {name: logs[name] for name in order})
    assert result.returncode == 0, result.stderr
    header = [line for line in result.stdout.splitlines() if line.startswith("Row")][0].split()
    assert header[-2:] == list(order)
    table = cells(result.stdout)
    hot = {"wakeup_time": ["1.9803", "met"], "loadstep_undershoot": ["409.2", "MISSED"],
           "phase_margin": ["47.5", "met"], "bias_enhv_off": ["8.52252e-10", "met"]}
    cold = {"wakeup_time": ["1.2", "met"], "loadstep_undershoot": ["150.5", "met"],
            "phase_margin": ["52", "met"], "bias_enhv_off": ["1e-09", "met"]}
    for name in hot:
        by_crossing = {"ss_hot": hot[name], "ff_cold": cold[name]}
        assert table[name][-4:] == by_crossing[order[0]] + by_crossing[order[1]]
    assert table["wakeup_time"][:4] == ["at", "most", "2", "us"]
    assert table["phase_margin"][:4] == ["at", "least", "45", "deg"]


def test_row_missing_at_one_crossing_reads_not_run(tmp_path):
    result = collect(tmp_path, {"ss_hot": HOT, "ff_cold": COLD.replace("row loadstep", "# loadstep")})
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout)["loadstep_undershoot"][-3:] == ["MISSED", "not", "run"]


def test_failed_run_fails(tmp_path):
    result = collect(tmp_path, {"ss_hot": CRASH, "ff_cold": COLD})
    assert result.returncode == 1
    assert cells(result.stdout)["pgood_rise"][-3] == "FAILED"
    assert "timestep too small" in result.stderr


def test_failed_run_without_row_fails(tmp_path):
    result = collect(tmp_path, {"ss_hot": HOT + "bias ss_hot: no line 'name = number' was printed\n"})
    assert result.returncode == 1
    assert "no line" in result.stderr


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", "wakeup ss_hot: vout_v=1.2\n"])
def test_log_without_rows_fails(tmp_path, text):
    result = collect(tmp_path, {"ss_hot": text})
    assert result.returncode == 1
    assert "no row was printed" in result.stderr


def test_garbled_row_fails(tmp_path):
    result = collect(tmp_path, {"ss_hot": HOT.replace("409.2 mV (at most 200)", "409.2 mV at most 200")})
    assert result.returncode == 1
    assert "not understood" in result.stderr


def test_missing_log_fails(tmp_path):
    result = subprocess.run([sys.executable, "scripts/crossings_table.py", str(tmp_path / "ss_hot.log")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "file not found" in result.stderr


def test_failed_run_among_many_figures_fails(tmp_path):
    broken = HOT.replace("rdy_ns=310.48", "rdy_ns=timestep too small")
    result = collect(tmp_path, {"ss_hot": broken})
    assert result.returncode == 1
    assert "timestep too small" in result.stderr


def test_mismatch_summary_line_is_a_finished_run(tmp_path):
    text = ("wakeup ss_cold mismatch: vout_v=1.1919..1.2061(sigma 0.00294), wake_us=1.5369..1.843(sigma 0.086)\n"
            "row wakeup_time_mismatch, met on the schematic: 1.843 us (at most 2) at ss_cold sample 29; 60 values\n")
    result = collect(tmp_path, {"wake_mismatch": text})
    assert result.returncode == 0, result.stderr
    assert cells(result.stdout)["wakeup_time_mismatch"][-2:] == ["1.843", "met"]
