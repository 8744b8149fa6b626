import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

ZERO = [1.70, 1.80, 1.60, 1.90]
HALF = [1.65, 1.55, 1.75, 1.60]


def write_samples(folder, zero=ZERO, half=HALF):
    for number, (first, second) in enumerate(zip(zero, half), 1):
        run = folder / f"ss_cold_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(
            f"from wake_zero\nvout_v = 1.2000\nwake_us = {first:.4f}\n"
            f"from wake_half\nvout_v = 1.2000\nwake_us = {second:.4f}\n")
    (folder / "ss_cold").mkdir()


def summarize(folder, samples):
    return subprocess.run([sys.executable, "scripts/sample_summary.py", str(folder), str(samples)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def rows(output):
    lines = [line.split() for line in output.splitlines() if line and not line.startswith("=")]
    return {(line[0], line[1]): [float(value) for value in line[2:]] for line in lines[1:]}


@pytest.mark.parametrize("zero, half", [(ZERO, HALF), (HALF, ZERO)])
def test_statistics_of_each_case(tmp_path, zero, half):
    write_samples(tmp_path, zero, half)
    result = summarize(tmp_path, 4)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    for case, values in (("wake_zero", zero), ("wake_half", half)):
        count, mean, sigma, least, greatest = table[(case, "wake_us")]
        assert count == 4
        assert mean == pytest.approx(np.mean(values), rel=1e-3)
        assert sigma == pytest.approx(np.std(values, ddof=1), rel=2e-3)
        assert (least, greatest) == (min(values), max(values))
    assert table[("wake_zero", "vout_v")][1:3] == [1.2, 0.0]


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path)
    result = summarize(tmp_path, 5)
    assert result.returncode == 1
    assert "expected 1 to 5" in result.stderr


def test_sample_without_post_log_fails(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "ss_cold_sample_3" / "post.log").unlink()
    result = summarize(tmp_path, 4)
    assert result.returncode == 1
    assert "ss_cold_sample_3/post.log: file not found" in result.stderr


def test_sample_missing_a_figure_fails(tmp_path):
    write_samples(tmp_path)
    log = tmp_path / "ss_cold_sample_2" / "post.log"
    log.write_text(log.read_text().replace("wake_us = 1.5500\n", ""))
    result = summarize(tmp_path, 4)
    assert result.returncode == 1
    assert "sample 2 printed other figures" in result.stderr


@pytest.mark.parametrize("damage", ["wake_us = 1.7x00", "wake_us = nan", "wake_us: 1.7", ""])
def test_garbled_post_log_fails(tmp_path, damage):
    write_samples(tmp_path)
    log = tmp_path / "ss_cold_sample_1" / "post.log"
    if damage:
        log.write_text(log.read_text().replace("wake_us = 1.7000", damage))
    else:
        log.write_text("")
    result = summarize(tmp_path, 4)
    assert result.returncode == 1
    assert "ss_cold_sample_1/post.log" in result.stderr
    assert "Mean" not in result.stdout
