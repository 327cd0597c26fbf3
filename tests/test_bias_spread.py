"""Tests of the bias current spread table."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import bias_spread  # noqa: E402

CASES = ROOT / "tests" / "cases" / "bias_spread"


def test_known_spread_with_all_mismatch():
    found = bias_spread.spread(bias_spread.read_signoff(CASES / "known.csv"), "ss_cold", 3)
    assert found["loop_ua"] == pytest.approx((2.0, 1.0, 0.5))
    assert found["nbias_unit_ua"] == pytest.approx((22.0, 2.0, 1 / 11))
    assert found["vaon_ua"] == pytest.approx((88.0, 8.0, 1 / 11))


def test_a_group_halves_the_spread():
    group, samples = bias_spread.read_group(CASES / "group.csv")
    found = bias_spread.spread(samples, "ss_cold", 3)
    assert group == "k_pair"
    assert found["loop_ua"] == pytest.approx((2.0, 0.5, 0.25))
    assert found["vaon_ua"] == pytest.approx((88.0, 4.0, 1 / 22))


def test_table_puts_each_figure_in_its_place(capsys):
    assert bias_spread.main([str(CASES / "known.csv"), str(CASES / "group.csv"),
                             "--corner", "ss_cold", "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "|  | Loop | NBIAS unit | PBIAS unit | Feeds | Stacks | Stage 2 | Output | VAON |"
    assert lines[2] == "| Mean (uA) | 2.000 | 22.000 | 33.000 | 44.000 | 55.000 | 66.000 | 77.000 | 88.000 |"
    assert lines[3] == "| Sigma (uA) | 1.000 | 2.000 | 3.000 | 4.000 | 5.000 | 6.000 | 7.000 | 8.000 |"
    assert lines[4] == "| All mismatch (%) | 50.0 | 9.1 | 9.1 | 9.1 | 9.1 | 9.1 | 9.1 | 9.1 |"
    assert lines[5] == "| Without k_pair (%) | 25.0 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 |"


def test_rst_table_rows(capsys):
    assert bias_spread.main([str(CASES / "known.csv"), "--corner", "ss_cold", "--samples", "3", "--rst"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == lines[2] == lines[6]
    assert lines[3].split() == ["Mean", "(uA)", "2.000", "22.000", "33.000", "44.000", "55.000", "66.000",
                                "77.000", "88.000"]
    assert lines[5].split()[3:5] == ["50.0", "9.1"]


@pytest.mark.parametrize("arguments", [
    ["garbled.csv"], ["missing.csv"], ["no_header.csv"], ["absent.csv"],
    ["known.csv", "group_missing.csv"], ["known.csv", "two_groups.csv"], ["known.csv", "group.csv", "group.csv"],
])
def test_a_garbled_missing_or_doubled_input_fails(arguments):
    assert bias_spread.main([str(CASES / name) for name in arguments]
                            + ["--corner", "ss_cold", "--samples", "3"]) == 1


def test_a_wrong_count_or_corner_fails():
    known = str(CASES / "known.csv")
    assert bias_spread.main([known, "--corner", "ss_cold", "--samples", "4"]) == 1
    assert bias_spread.main([known, "--corner", "tt", "--samples", "3"]) == 1
    assert bias_spread.main([known, "--corner", "ss_cold", "--samples", "1"]) == 1
