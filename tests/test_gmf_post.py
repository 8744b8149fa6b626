import numpy as np
import pytest

from conftest import figures, run_post, write_wrdata

LOADS = ("0.1", "1", "10")
NAMES = ["gm1_us_0p1ma", "gmf_us_0p1ma", "gmf_ratio_0p1ma", "gm1_us_1ma", "gmf_us_1ma", "gmf_ratio_1ma",
         "gm1_us_10ma", "gmf_us_10ma", "gmf_ratio_10ma", "gmf_ratio_min", "gmf_ratio_max"]


def write_gmf(folder, gms, vout=1.2, quadrature=1e-4, skip=None):
    """One file per load with gm1 and gmf (in uS) at 100 Hz and 1 kHz."""
    for load, (gm1, gmf) in zip(LOADS, gms):
        if load == skip:
            continue
        frequency = np.array([100.0, 1000.0])
        columns = {
            "frequency": frequency,
            "gm1": np.full(2, gm1 * 1e-6),
            "gm1q": quadrature * gm1 * 1e-6 * frequency / 100,
            "gmf": np.full(2, gmf * 1e-6),
            "gmfq": quadrature * gmf * 1e-6 * frequency / 100,
            "vout_dc": np.full(2, vout),
        }
        write_wrdata(folder / f"gmf_{load}ma.dat", columns)


def test_gmf_post(tmp_path):
    write_gmf(tmp_path, [(10.0, 9.0), (30.0, 36.0), (60.0, 66.0)])
    result = run_post("gmf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert list(printed) == NAMES
    assert printed["gm1_us_0p1ma"] == pytest.approx(10.0, abs=1e-3)
    assert printed["gmf_us_10ma"] == pytest.approx(66.0, abs=1e-3)
    assert printed["gmf_ratio_0p1ma"] == pytest.approx(0.9, abs=1e-4)
    assert printed["gmf_ratio_1ma"] == pytest.approx(1.2, abs=1e-4)
    assert printed["gmf_ratio_min"] == pytest.approx(0.9, abs=1e-4)
    assert printed["gmf_ratio_max"] == pytest.approx(1.2, abs=1e-4)


@pytest.mark.parametrize("gms, low, high", [
    ([(10.0, 5.0), (30.0, 30.0), (60.0, 120.0)], 0.5, 2.0),
    ([(10.0, 20.0), (30.0, 30.0), (60.0, 30.0)], 0.5, 2.0),
])
def test_gmf_post_picks_extremes_in_either_order(tmp_path, gms, low, high):
    write_gmf(tmp_path, gms)
    result = run_post("gmf_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(figures(result.stdout))
    assert printed["gmf_ratio_min"] == pytest.approx(low, abs=1e-4)
    assert printed["gmf_ratio_max"] == pytest.approx(high, abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (dict(gms=[(10.0, -9.0), (30.0, 36.0), (60.0, 66.0)]), "not in phase"),
    (dict(gms=[(-10.0, 9.0), (30.0, 36.0), (60.0, 66.0)]), "not in phase"),
    (dict(vout=2.9), "not regulating"),
    (dict(quadrature=0.05), "quadrature"),
])
def test_gmf_post_refuses_a_wrong_operating_point_or_sign(tmp_path, change, message):
    arguments = dict(gms=[(10.0, 9.0), (30.0, 36.0), (60.0, 66.0)])
    arguments.update(change)
    write_gmf(tmp_path, **arguments)
    result = run_post("gmf_post.py", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures(result.stdout) == []


def test_gmf_post_missing_file(tmp_path):
    write_gmf(tmp_path, [(10.0, 9.0), (30.0, 36.0), (60.0, 66.0)], skip="10")
    result = run_post("gmf_post.py", tmp_path)
    assert result.returncode == 1
    assert "file not found" in result.stderr
    assert figures(result.stdout) == []


def test_gmf_post_garbled_file(tmp_path):
    write_gmf(tmp_path, [(10.0, 9.0), (30.0, 36.0), (60.0, 66.0)])
    path = tmp_path / "gmf_1ma.dat"
    path.write_text(path.read_text().replace("1.0000000e+02", "1.00000x0e+02", 1))
    result = run_post("gmf_post.py", tmp_path)
    assert result.returncode == 1
    assert "not a number" in result.stderr


def test_gmf_post_without_folder():
    result = run_post("gmf_post.py", None)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
