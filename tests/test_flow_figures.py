"""Tests of the sequencer flow's figures from its timing reports and route log."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow_figures"


def figures(route, *corners):
    arguments = [f"{name}={CASES / report}" for name, report in corners]
    result = subprocess.run([sys.executable, str(SCRIPT), "--route", str(CASES / route), *arguments],
                            capture_output=True, text=True, check=False)
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return result, values


def test_known_answer():
    result, values = figures("route.log", ("slow", "slow.rpt"), ("fast", "fast.rpt"))
    assert result.returncode == 0, result.stderr
    assert values == {"setup_slack_ns": 78.343, "hold_slack_ns": 0.194, "route_violations": 0}
    assert "slow: setup slack 78.343 ns, hold slack 0.647 ns" in result.stdout
    assert "fast: setup slack 79.448 ns, hold slack 0.194 ns" in result.stdout


def test_corner_order_does_not_matter():
    # the slow corner has the worse setup slack and the fast corner the worse hold slack
    _, forward = figures("route.log", ("slow", "slow.rpt"), ("fast", "fast.rpt"))
    result, backward = figures("route.log", ("fast", "fast.rpt"), ("slow", "slow.rpt"))
    assert result.returncode == 0, result.stderr
    assert backward == forward


def test_worst_path_is_not_first():
    # each section lists the asynchronous group, with the larger slack, first
    result, values = figures("route.log", ("slow", "slow.rpt"))
    assert result.returncode == 0, result.stderr
    assert values["setup_slack_ns"] == 78.343
    assert values["hold_slack_ns"] == 0.647


def test_violation_is_negative():
    result, values = figures("route.log", ("slow", "violated.rpt"), ("fast", "fast.rpt"))
    assert result.returncode == 0, result.stderr
    assert values["hold_slack_ns"] == -0.120


def test_last_router_iteration_counts():
    result, values = figures("route_iterations.log", ("slow", "slow.rpt"))
    assert result.returncode == 0, result.stderr
    assert values["route_violations"] == 2


@pytest.mark.parametrize("route, report, message", [
    ("route.log", "missing.rpt", "cannot read"),
    ("route.log", "no_slack.rpt", "exactly one path type max and one slack"),
    ("route.log", "truncated.rpt", "expected check_setup, max, min, end"),
    ("route.log", "warning.rpt", "Warning: 6_final.spef"),
    ("route.log", "unclocked.rpt", "check_setup reports a problem"),
    ("route.log", "disagree.rpt", "worst max slack 70.125"),
    ("route.log", "no_paths.rpt", "no min paths"),
    ("missing.log", "slow.rpt", "cannot read"),
    ("route_unfinished.log", "slow.rpt", "no completed detailed route"),
    ("route_no_count.log", "slow.rpt", "no completed detailed route"),
])
def test_bad_input_fails(route, report, message):
    result, values = figures(route, ("slow", "slow.rpt"), ("fast", report))
    assert result.returncode != 0
    assert message in result.stderr
    assert not values


def test_corner_twice_fails():
    result, values = figures("route.log", ("slow", "slow.rpt"), ("slow", "fast.rpt"))
    assert result.returncode != 0
    assert not values
