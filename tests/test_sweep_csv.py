"""Tests of the trim and overdrive sweep CSVs."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sweep_csv.py"
CASES = ROOT / "tests" / "cases" / "sweep_csv"


def run(sweep, values, corners, out):
    return subprocess.run(
        [sys.executable, str(SCRIPT), sweep, str(values), "--corners", corners, "--csv", str(out)],
        capture_output=True, text=True, check=False)


def edited(tmp_path, case, old, new):
    """A copy of a case with one line changed, or dropped when new is None."""
    lines = (CASES / case).read_text().splitlines()
    assert old in lines
    lines = [new if line == old else line for line in lines if not (line == old and new is None)]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trim_csv(tmp_path):
    out = tmp_path / "trim" / "trim.csv"
    result = run("trim", CASES / "trim_tt.csv", "tt", out)
    assert result.returncode == 0, result.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "corner,code,vth_fall_mv,vth_rise_mv,hyst_mv"
    assert lines[1] == "tt,0,1560,1588,28"
    assert lines[8] == "tt,7,1665,1696.5,31.5"
    assert len(lines) == 9
    assert "| tt | 4 | 1620.00 | 1650.00 | 30.00 |" in result.stdout


def test_overdrive_csv_in_the_order_of_the_corners(tmp_path):
    out = tmp_path / "overdrive.csv"
    result = run("overdrive", CASES / "overdrive.csv", "ss_cold,tt", out)
    assert result.returncode == 0, result.stderr
    assert out.read_text().splitlines() == [
        "corner,overdrive_mv,delay_ns",
        "ss_cold,10,270", "ss_cold,20,186", "ss_cold,50,121.5", "ss_cold,100,90", "ss_cold,200,66",
        "tt,10,180", "tt,20,124", "tt,50,81", "tt,100,60", "tt,200,44",
    ]


@pytest.mark.parametrize("old, new, message", [
    ("trim_vth_rise_code5,tt,1665.5,mV,schematic", None, "tt code 5 has no vth_rise_mv"),
    ("trim_hyst_code2,tt,29,mV,schematic", "trim_hyst_code2,tt,2x9,mV,schematic", "'2x9'"),
    ("trim_hyst_code2,tt,29,mV,schematic", "trim_hyst_code2,tt,nan,mV,schematic", "is nan"),
    ("trim_hyst_code2,tt,29,mV,schematic", "trim_vth_fall_code2,tt,1590,mV,schematic", "given twice"),
    ("trim_hyst_code2,tt,29,mV,schematic", "trim_hyst_code2,tt sample 3,29,mV,schematic", "not one corner"),
])
def test_bad_trim_values_fail(tmp_path, old, new, message):
    out = tmp_path / "trim.csv"
    result = run("trim", edited(tmp_path, "trim_tt.csv", old, new), "tt", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""
    assert not out.exists()


@pytest.mark.parametrize("sweep, case, corners, message", [
    ("overdrive", "overdrive.csv", "tt,ff_hot", "ff_hot overdrive_mv 10 has no delay_ns"),
    ("trim", "overdrive.csv", "tt", "tt code 0 has no vth_fall_mv, vth_rise_mv, hyst_mv"),
    ("trim", "absent.csv", "tt", "is missing"),
])
def test_missing_figures_fail(tmp_path, sweep, case, corners, message):
    out = tmp_path / "out.csv"
    result = run(sweep, CASES / case, corners, out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_file_without_the_columns_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("figure,value\ntrim.vth_fall_mv_code0,1560\n")
    result = run("trim", values, "tt", tmp_path / "trim.csv")
    assert result.returncode != 0
    assert "no row, where and value columns" in result.stderr
