"""Tests of the corner-crossing table."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "crossings_table.py"
CASES = Path("tests/cases/crossings_table")


def run(*crossings, benches="threshold delay droop", rst=False):
    command = [sys.executable, str(SCRIPT), "--config", str(CASES / "config.toml"), "--benches", benches]
    command += ["--rst"] if rst else []
    command += [f"{name}={CASES / name}" for name in crossings]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)


def test_passing_run():
    result = run("cold", benches="threshold")
    assert result.returncode == 0, result.stderr
    assert "| threshold | vth_fall_mv | at least 1600, at most 1640 | 1621.8 mV |" in result.stdout
    assert "1 of 1 binding figures pass" in result.stdout
    assert "sigma" not in result.stdout


def test_one_line_a_figure_and_limit():
    result = run("cold", "hot")
    lines = result.stdout.splitlines()
    assert "| delay | delay_ns | at most 100 | 108.9 ns, missed | 91.1 ns |" in lines
    assert "| delay | delay_ns | at most 60 (stretch) | 108.9 ns, missed | 91.1 ns, missed |" in lines
    assert "| delay | headroom_mv | no limit (stretch) | 212 mV | 305 mV |" in lines
    assert sum(line.startswith("| droop |") for line in lines) == 1
    assert "| droop | missed_events | at most 0 | 0 | not measured |" in lines
    assert "4 of 6 binding figures pass" in result.stdout


def test_misses_fail_and_are_named():
    result = run("cold", "hot")
    assert result.returncode == 1
    assert "cold: delay missed (108.9 ns, at most 100)" in result.stderr
    assert "hot: droop_typical not measured" in result.stderr
    assert "delay_stretch" not in result.stderr


def test_restructured_text():
    result = run("cold", benches="threshold", rst=True)
    assert result.stdout.startswith(".. list-table::\n   :header-rows: 1\n\n   * - Bench\n")
    assert "   * - ``threshold``\n     - ``vth_fall_mv``\n     - at least 1600, at most 1640\n     - 1621.8 mV\n" \
        in result.stdout


@pytest.mark.parametrize("crossing, message", [
    ("absent", "absent/spec/table.md is missing"),
    ("garbled", "is not a signoff spec table"),
])
def test_run_without_a_table_fails(crossing, message):
    result = run("cold", crossing)
    assert result.returncode == 1
    assert message in result.stderr
    assert "| threshold | vth_fall_mv | at least 1600, at most 1640 | 1621.8 mV | not run |" in result.stdout


def test_bench_without_rows_fails():
    result = run("cold", benches="threshold wakeup")
    assert result.returncode == 1
    assert "no [[spec]] row reads bench wakeup" in result.stderr
    assert result.stdout == ""
