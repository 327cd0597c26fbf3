"""Tests of the threshold mismatch statistics."""
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "mismatch_summary.py"
CASES = ROOT / "tests" / "cases" / "mismatch_summary"

spec = importlib.util.spec_from_file_location("mismatch_summary", SCRIPT)
mismatch_summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mismatch_summary)


def run(values, corners="tt", samples=4):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(values), "--corners", corners, "--samples", str(samples)],
        capture_output=True, text=True, check=False)


def summary(case, corner, samples=4):
    found = mismatch_summary.read_samples(CASES / case)
    return mismatch_summary.summarize(corner, found[corner], samples)


def test_known_statistics():
    typical = summary("known.csv", "tt")
    assert typical.count == 4
    assert typical.fall_mean == pytest.approx(1615.0)
    assert typical.fall_sigma == pytest.approx(math.sqrt(500 / 3))
    assert typical.rise_mean == pytest.approx(1648.0)
    assert typical.rise_sigma == pytest.approx(math.sqrt(1158 / 3))
    assert (typical.hyst_lowest, typical.hyst_lowest_sample) == (22, 2)
    assert (typical.hyst_highest, typical.hyst_highest_sample) == (45, 3)
    assert typical.hyst_under_floor == 0

    cold = summary("known.csv", "ss_cold")
    assert cold.fall_mean == pytest.approx(1592.0)
    assert cold.fall_sigma == pytest.approx(math.sqrt(16 / 3))
    assert cold.rise_mean == pytest.approx(1614.5)
    assert cold.rise_sigma == pytest.approx(math.sqrt(37 / 3))
    assert (cold.hyst_lowest, cold.hyst_lowest_sample) == (21, 1)
    assert (cold.hyst_highest, cold.hyst_highest_sample) == (24, 4)


def test_extremes_in_the_other_order():
    typical = summary("reversed.csv", "tt")
    assert typical.fall_mean == pytest.approx(1615.0)
    assert typical.fall_sigma == pytest.approx(math.sqrt(500 / 3))
    assert (typical.hyst_lowest, typical.hyst_lowest_sample) == (22, 3)
    assert (typical.hyst_highest, typical.hyst_highest_sample) == (45, 2)


def test_hysteresis_under_the_floor_counted():
    typical = summary("low_hysteresis.csv", "tt", 3)
    assert typical.hyst_under_floor == 2
    assert (typical.hyst_lowest, typical.hyst_lowest_sample) == (18, 3)
    assert mismatch_summary.summarize("tt", mismatch_summary.read_samples(CASES / "low_hysteresis.csv")["tt"],
                                      3, floor=18).hyst_under_floor == 0


def test_command_prints_both_corners():
    result = run(CASES / "known.csv", "tt,ss_cold")
    assert result.returncode == 0, result.stderr
    assert "| tt | 4 | 1615.00 | 12.91 | 1648.00 | 19.65 | 22.00 (sample 2) | 45.00 (sample 3) | 0 |" in result.stdout
    assert "| ss_cold | 4 | 1592.00 | 2.31 | 1614.50 | 3.51 | 21.00 (sample 1) | 24.00 (sample 4) | 0 |" in result.stdout
    assert "Hysteresis under 20 mV" in result.stdout


@pytest.mark.parametrize("case, corners, samples, message", [
    ("absent.csv", "tt", 4, "is missing"),
    ("no_header.csv", "tt", 2, "no row, where and value"),
    ("garbled.csv", "tt", 2, "'16x0'"),
    ("not_a_number.csv", "tt", 2, "nan"),
    ("twice.csv", "tt", 2, "given twice"),
    ("missing_figure.csv", "tt", 2, "sample 2 has no hyst_mv"),
    ("known.csv", "tt", 5, "samples missing [5]"),
    ("known.csv", "tt", 3, "unexpected [4]"),
    ("known.csv", "ff_hot", 4, "ff_hot: samples missing [1, 2, 3, 4]"),
    ("known.csv", "tt", 1, "2 or more samples"),
])
def test_bad_input_fails(case, corners, samples, message):
    result = run(CASES / case, corners, samples)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
