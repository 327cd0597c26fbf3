"""Tests of the figures read from the sequencer's Icarus logs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sequencer_sim"

spec = importlib.util.spec_from_file_location("sequencer_sim", ROOT / "scripts" / "sequencer_sim.py")
sequencer_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sequencer_sim)


def test_known_log():
    assert sequencer_sim.read_figures((CASES / "bench.log").read_text(), "failures") == (15880, 3)


@pytest.mark.parametrize("log, figure, message", [
    ("no_figure.log", "failures", "prints failures 0 times"),
    ("twice.log", "reset_unknowns", "prints checks 2 times"),
    ("nothing_checked.log", "failures", "checked nothing"),
    ("garbled.log", "failures", "prints failures 0 times"),
    ("bench.log", "reset_unknowns", "prints reset_unknowns 0 times"),
])
def test_bad_log_fails(log, figure, message):
    with pytest.raises(sequencer_sim.RunError, match=message):
        sequencer_sim.read_figures((CASES / log).read_text(), figure)


def test_missing_netlist_is_a_failure(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(sequencer_sim, "GATES", "build/sequencer/missing.v")
    monkeypatch.setattr("sys.argv", ["sequencer_sim.py", "--out", str(tmp_path)])
    assert sequencer_sim.main() == 1
    output = capsys.readouterr().out
    assert "gates bench: did not run, build/sequencer/missing.v is missing" in output
    assert "failures = 1" in output.splitlines()
    assert "reset_unknowns = 1" in output.splitlines()
