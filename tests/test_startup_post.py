import math

import numpy as np
import pytest

from conftest import figures, run_post, time_grid, write_wrdata


VIN_UP = 1e-6


def write_startup(folder, tau=100e-9, delay=0.3e-6, overshoot=0.0, pgood_ramp=0.0, pgood_novin=0.0):
    t = time_grid(5e-6, breakpoints=(VIN_UP,), largest=5e-9)
    vin = np.clip(t / VIN_UP, 0, 1) * 3.0
    started = np.clip(t - delay, 0, None)
    ibias = 2.5e-6 * (1 - np.exp(-started / tau) + overshoot * started / tau * np.exp(1 - started / tau))
    pgood = np.where((t > 0.2e-6) & (t < 0.5e-6), pgood_ramp, 0.0)
    write_wrdata(folder / "startup.dat", {"time": t, "ibias": ibias, "vin": vin, "pgood": pgood})
    t2 = time_grid(3e-6, largest=10e-9)
    early = np.where(t2 < 0.1e-6, 0.5, 0.0)
    write_wrdata(folder / "startup_novin.dat", {"time": t2, "pgood": np.where(t2 > 2e-6, pgood_novin, early)})


def run(folder):
    result = run_post("startup_post.py", folder)
    assert result.returncode == 0, result.stderr
    return dict(figures(result.stdout))


def test_bias_settles_after_vin(tmp_path):
    # exponential from 1.2 us: within 10% after tau ln 10
    write_startup(tmp_path, tau=200e-9, delay=1.2e-6)
    printed = run(tmp_path)
    expected = 1.2e-6 + 200e-9 * math.log(10) - VIN_UP * 0.99
    assert printed["bias_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_bias_settled_before_vin_reads_zero(tmp_path):
    write_startup(tmp_path, tau=20e-9, delay=0.1e-6)
    assert run(tmp_path)["bias_us"] == 0.0


def test_bias_overshoot_counts_until_it_returns(tmp_path):
    # the hump above 110% ends later than the rise through 90%
    write_startup(tmp_path, tau=100e-9, delay=1.0e-6, overshoot=0.5)
    slow = run(tmp_path)["bias_us"]
    write_startup(tmp_path, tau=100e-9, delay=1.0e-6)
    plain = run(tmp_path)["bias_us"]
    assert slow > plain + 0.1


@pytest.mark.parametrize("ramp, novin", [(0.3, 0.0), (0.0, 0.3)])
def test_pgood_levels_in_both_orders(tmp_path, ramp, novin):
    write_startup(tmp_path, pgood_ramp=ramp, pgood_novin=novin)
    printed = run(tmp_path)
    assert printed["pgood_ramp_max_v"] == pytest.approx(ramp)
    assert printed["pgood_novin_max_v"] == pytest.approx(novin)


def test_pgood_before_the_ramp_is_not_counted(tmp_path):
    # a level before vin starts and early in the no-vin run, while vdd_lo comes up
    write_startup(tmp_path)
    data = (tmp_path / "startup.dat").read_text().splitlines()
    printed = run(tmp_path)
    assert printed["pgood_ramp_max_v"] == 0.0
    assert printed["pgood_novin_max_v"] == 0.0
    assert len(data) > 100


def test_bias_that_never_starts_fails(tmp_path):
    write_startup(tmp_path)
    t = time_grid(5e-6, largest=5e-9)
    write_wrdata(tmp_path / "startup.dat", {"time": t, "ibias": np.zeros_like(t),
                                            "vin": np.clip(t / VIN_UP, 0, 1) * 3.0, "pgood": np.zeros_like(t)})
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "did not start" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "garbled", "header"])
def test_bad_input_fails(tmp_path, damage):
    write_startup(tmp_path)
    path = tmp_path / "startup_novin.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[5] = lines[5].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        path.write_text(path.read_text().replace("pgood", "vout", 1))
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert not figures(result.stdout)
