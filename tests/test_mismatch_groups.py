"""Tests of the mismatch group reruns."""
import csv
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_groups  # noqa: E402

CASES = ROOT / "tests" / "cases" / "mismatch_groups"
SAMPLE = Path("spec") / "bench" / "ss_cold_sample_3"


def patched(patterns, value="1e12"):
    text, hits = mismatch_groups.patch_netlist((CASES / "cells.spice").read_text(), patterns, value)
    return {line.split()[0] + "@" + str(number): line for number, line in enumerate(text.splitlines())}, hits


def test_a_pattern_reaches_its_own_cell_only():
    lines, hits = patched(["slodrop_bias:XMp1"])
    assert lines["XMp1@1"].endswith(" mult=1e12")
    assert "mult" not in lines["XMp1@8"]
    assert hits == {"slodrop_bias:XMp1": ["slodrop_bias.xmp1"]}


def test_wildcards_and_case_and_an_old_mult():
    lines, hits = patched(["SLODROP_BIAS:xmn2?", "slodrop_bias:XRs*"], "5")
    assert lines["XMn2a@3"].endswith("w=1 l=4 mult=5")
    assert lines["XMn2b@4"].endswith("w=1 l=4 mult=5")
    assert "mult=2" not in lines["XRs1@5"] and lines["XRs1@5"].endswith(" mult=5")
    assert "mult" not in lines["XMn1@2"]
    assert hits["SLODROP_BIAS:xmn2?"] == ["slodrop_bias.xmn2a", "slodrop_bias.xmn2b"]


def test_a_pattern_that_matches_nothing_is_reported_empty():
    _, hits = patched(["slodrop_bias:XMq*"])
    assert hits == {"slodrop_bias:XMq*": []}


@pytest.mark.parametrize("pattern", ["slodrop_comparator:XM*", "XMp1", "slodrop_bias:"])
def test_an_unchecked_device_or_a_bad_pattern_fails(pattern):
    with pytest.raises(mismatch_groups.GroupError):
        patched([pattern])


@pytest.mark.parametrize("log", ["a = 1\n", "a = 1\nb = x\n", "a = 1\nb = 2\nb = 2\n"])
def test_figures_refuse_a_missing_garbled_or_repeated_value(log):
    with pytest.raises(mismatch_groups.GroupError):
        mismatch_groups.figures(log, ["a", "b"])


def sample_run(tmp_path, log=None):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    if log is not None:
        (run / SAMPLE / "run.log").write_text(log)
    return run / SAMPLE


def run_main(tmp_path, sample, *extra):
    out = tmp_path / "out"
    status = mismatch_groups.main([str(sample), "--group", "none", "--figures", "current_ua,voltage",
                                   "--out", str(out), *extra])
    return status, out


def test_a_rerun_with_nothing_taken_out_agrees_and_is_written(tmp_path):
    status, out = run_main(tmp_path, sample_run(tmp_path))
    assert status == 0
    with open(out / "figures.csv", newline="") as stream:
        rows = list(csv.DictReader(stream))
    assert [(row["where"], row["figure"], row["value"]) for row in rows] == [
        ("ss_cold sample 3", "current_ua", "500"), ("ss_cold sample 3", "voltage", "2")]


def test_a_rerun_that_differs_from_signoff_fails(tmp_path):
    status, _ = run_main(tmp_path, sample_run(tmp_path, "current_ua = 250\nvoltage = 2\n"))
    assert status == 1


def test_a_missing_log_or_a_folder_that_is_no_sample_fails(tmp_path):
    sample = sample_run(tmp_path)
    (sample / "run.log").unlink()
    assert run_main(tmp_path, sample)[0] == 1
    other = sample.with_name("ss_cold")
    shutil.copytree(CASES / "run" / SAMPLE, other)
    assert run_main(tmp_path, other)[0] == 1


def test_a_deck_that_fails_in_ngspice_fails(tmp_path):
    sample = sample_run(tmp_path)
    (sample / "cells.spice").write_text(".subckt load A B\nR1 A B nothing\n.ends load\n")
    assert run_main(tmp_path, sample)[0] == 1
