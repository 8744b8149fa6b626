import math

import numpy as np
import pytest

from conftest import (EN_RISE, enable, figures, load_step_waves, poles_loop, poles_phase_deg, ringing_waves,
                      run_post, second_order_step, sweep, time_grid, unity_crossings, write_wrdata)


# Good runs

def write_loopgain(folder, poles=(1e3, 2e6, 5e6)):
    f = sweep(30)
    loop = poles_loop(f, 1000.0, poles)
    write_wrdata(folder / "loopgain.dat", {"frequency": f, "tr": loop.real, "ti": loop.imag})


def write_loadstep(folder):
    t, vout, vg, iload = load_step_waves()
    write_wrdata(folder / "loadstep.dat", {"time": t, "vout": vout, "vg": vg, "iload": iload})
    t, vout, iload, dip = ringing_waves(0.5)
    write_wrdata(folder / "lightstep.dat", {"time": t, "vout": vout, "vg": np.full_like(t, 2.2), "iload": iload})
    return dip


def write_wakeup(folder):
    middle = EN_RISE + 2.5e-9
    t = time_grid(6e-6, breakpoints=(EN_RISE, EN_RISE + 5e-9))
    for name, start, zeta in (("wake_zero", 0.0, 0.5), ("wake_half", 0.6, 0.8)):
        vout = start + (1.2 - start) * second_order_step(t - middle, zeta, 5e6 / zeta)
        write_wrdata(folder / f"{name}.dat", {"time": t, "vout": vout, "en": enable(t)})
    t = time_grid(20e-6, largest=5e-9)
    vin = np.clip(t / 10e-6, 0, 1) * 3.0
    vout = np.clip(vin - 0.2, 0, 1.21) - 10e-3 * np.clip((t - 12e-6) / 1e-6, 0, 1)
    write_wrdata(folder / "wake_ramp.dat", {"time": t, "vout": vout, "vin": vin})


def test_loopgain_post(tmp_path):
    write_loopgain(tmp_path)
    result = run_post("loopgain_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == ["pm_deg", "ugf_mhz", "crossings", "gm_db"]

    poles = (1e3, 2e6, 5e6)
    [unity] = unity_crossings(lambda x: abs(poles_loop(x, 1000.0, poles)), 1, 1e9)
    assert printed["pm_deg"] == pytest.approx(180 + poles_phase_deg(unity, poles), abs=0.01)
    assert printed["ugf_mhz"] == pytest.approx(unity / 1e6, abs=2e-4)
    assert printed["crossings"] == 1
    assert 15 < printed["gm_db"] < 18


def test_loopgain_post_without_phase_crossover(tmp_path):
    write_loopgain(tmp_path, poles=(1e3, 1.5e6))
    result = run_post("loopgain_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in figures(result.stdout)] == ["pm_deg", "ugf_mhz", "crossings"]
    assert "never reaches -180" in result.stdout


def test_loadstep_post(tmp_path):
    dip = write_loadstep(tmp_path)
    result = run_post("loadstep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == ["undershoot_mv", "overshoot_mv", "slew_ratio", "light_undershoot_mv",
                             "light_ring_ratio"]
    assert printed["undershoot_mv"] == pytest.approx(85.0, abs=1e-3)
    assert printed["overshoot_mv"] == pytest.approx(65.0, abs=1e-3)
    assert printed["slew_ratio"] == pytest.approx(2.5, abs=1e-3)
    assert printed["light_undershoot_mv"] == pytest.approx(dip * 1e3, abs=1e-3)
    assert printed["light_ring_ratio"] == pytest.approx(0.5, abs=2e-3)


def test_wakeup_post(tmp_path):
    write_wakeup(tmp_path)
    result = run_post("wakeup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert [name for name, _ in printed] == ["vout_v", "wake_us", "overshoot_pct"] * 2 + ["vout_v", "overshoot_pct"]

    values = [value for _, value in printed]
    zero_peak = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    half_peak = 100 * math.exp(-math.pi * 0.8 / math.sqrt(0.36)) * 0.5
    assert values[0] == pytest.approx(1.2, abs=1e-4)
    assert values[2] == pytest.approx(zero_peak, abs=0.01)
    assert values[3] == pytest.approx(1.2, abs=1e-4)
    assert values[5] == pytest.approx(half_peak, abs=0.01)
    assert 0.5 < values[1] < 1.5 and 0.1 < values[4] < values[1]
    assert values[6] == pytest.approx(1.2, abs=1e-4)
    assert values[7] == pytest.approx(100 * 10e-3 / 1.2, abs=1e-3)


# Runs that must fail

POSTS = {
    "loopgain_post.py": (write_loopgain, ["loopgain.dat"]),
    "loadstep_post.py": (write_loadstep, ["loadstep.dat", "lightstep.dat"]),
    "wakeup_post.py": (write_wakeup, ["wake_zero.dat", "wake_half.dat", "wake_ramp.dat"]),
}


def missing(path):
    path.unlink()


def empty(path):
    path.write_text("")


def garbled(path):
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = fields[1].replace("e", "x")
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def short_row(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 3] = " ".join(lines[len(lines) // 3].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def swapped_header(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    names[1], names[2] = names[2], names[1]
    lines[0] = " ".join(names)
    path.write_text("\n".join(lines) + "\n")


def not_finite(path):
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[1] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


CASES = [(script, name, fault) for script, (_, names) in POSTS.items() for name in names
         for fault in (missing, empty, garbled, short_row, swapped_header, not_finite)]


@pytest.mark.parametrize("script, name, fault", CASES,
                         ids=[f"{name}-{fault.__name__}" for _, name, fault in CASES])
def test_bad_file_fails(tmp_path, script, name, fault):
    POSTS[script][0](tmp_path)
    fault(tmp_path / name)
    result = run_post(script, tmp_path)
    assert result.returncode != 0
    assert name in result.stderr
    assert figures(result.stdout) == []


@pytest.mark.parametrize("script", list(POSTS))
def test_no_signoff_dir_fails(script):
    result = run_post(script, None)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_loop_without_unity_crossing_fails(tmp_path):
    f = sweep(30)
    loop = poles_loop(f, 0.5, (1e3,))
    write_wrdata(tmp_path / "loopgain.dat", {"frequency": f, "tr": loop.real, "ti": loop.imag})
    result = run_post("loopgain_post.py", tmp_path)
    assert result.returncode != 0
    assert "never crosses 1" in result.stderr
    assert figures(result.stdout) == []


def test_load_step_without_edges_fails(tmp_path):
    write_loadstep(tmp_path)
    t, vout, vg, _ = load_step_waves()
    write_wrdata(tmp_path / "loadstep.dat", {"time": t, "vout": vout, "vg": vg, "iload": np.full_like(t, 1e-3)})
    result = run_post("loadstep_post.py", tmp_path)
    assert result.returncode != 0
    assert "iload has no step" in result.stderr
    assert figures(result.stdout) == []


def test_wake_without_enable_edge_fails(tmp_path):
    write_wakeup(tmp_path)
    t = time_grid(6e-6)
    write_wrdata(tmp_path / "wake_half.dat", {"time": t, "vout": np.full_like(t, 1.2), "en": np.zeros_like(t)})
    result = run_post("wakeup_post.py", tmp_path)
    assert result.returncode != 0
    assert "en has no step" in result.stderr
    assert figures(result.stdout) == []
