"""Tests of the scripts that rerun a signoff run's deck: junction bound, gradient shift and the floorplan's lengths."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "layout")]

import deck_patch  # noqa: E402
import gradient_shift  # noqa: E402
import junction_bound  # noqa: E402
import slodrop_floorplan  # noqa: E402

CASES = ROOT / "tests" / "cases" / "junction_bound"

# A small Magic extraction written out by hand: one n-well listed twice, a
# diffusion node, an isolated p-well and a deep n-well with n-well on it.
FLAT_EXT = """\
timestamp 1
version 8.3
tech sky130A
scale 1000 1 500000
node "w_10#" 100 1.5 0 0 x 0 0 0 0 400000 2000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "a_20#" 100 1.5 0 0 x 0 0 0 0 0 0 0 0 0 0 0 0 0 0 5800 316 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "w_10#" 100 1.5 0 0 x 0 0 0 0 400000 2000 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "p_30#" 100 1.5 0 0 x 40000 800 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
node "d_40#" 100 1.5 0 0 x 0 0 4000000 8000 80000 1200 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
cap "w_10#" "a_20#" 12.5
"""


@pytest.fixture
def flat_ext(tmp_path):
    path = tmp_path / "flat.ext"
    path.write_text(FLAT_EXT)
    return path


def test_wells_area_and_perimeter_in_um(flat_ext):
    found = {(node, cls): (area, perim) for node, cls, area, perim in junction_bound.wells(flat_ext)}
    assert found[("w_10#", junction_bound.NWELL)] == pytest.approx((10.0, 10.0))
    assert found[("p_30#", junction_bound.PWELL)] == pytest.approx((1.0, 4.0))
    assert found[("d_40#", junction_bound.DNWELL)] == pytest.approx((100.0, 40.0))
    assert found[("d_40#", junction_bound.NWELL)] == pytest.approx((2.0, 6.0))
    assert len(found) == 4          # the repeated node once, the diffusion node not at all


def test_wells_without_scale_fail(tmp_path):
    ext = tmp_path / "unscaled.ext"
    ext.write_text("\n".join(line for line in FLAT_EXT.splitlines() if not line.startswith("scale")) + "\n")
    with pytest.raises(SystemExit):
        junction_bound.wells(ext)


def test_wells_of_a_garbled_node_fail(tmp_path):
    ext = tmp_path / "flat.ext"
    ext.write_text("scale 1000 1 500000\nnode \"w_1#\" 100 1.5 0 0 nwell 0 0 400000\n")
    with pytest.raises(SystemExit):
        junction_bound.wells(ext)


def test_renames_follow_device_order():
    flat = (CASES / "flat.spice").read_text().splitlines()
    block = deck_patch.subcircuits((CASES / "cells.spice").read_text())["block"]
    names = junction_bound.renames(flat, block)
    assert names["w_10#"] == "VAON"
    assert names["p_30#"] == "well"
    assert names["label1x"] == "IN2"


def test_subcircuits_keep_bodies_only():
    blocks = deck_patch.subcircuits((CASES / "cells.spice").read_text())
    assert list(blocks) == ["block"]
    assert [line.split()[0] for line in blocks["block"]] == ["X0", "X1", "C0"]


def test_figure_takes_the_last_value_and_fails_when_missing():
    log = "delay_ns = 80.5\nother = 1\ndelay_ns = 84.25\n  delay_ns = 9\n"
    assert deck_patch.figure(log, "delay_ns", "log") == 84.25
    with pytest.raises(SystemExit):
        deck_patch.figure(log, "hyst_mv", "log")


def test_header_needs_the_cells_include(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.temp 27\n.include cells.spice\n.control\n")
    assert deck_patch.header(deck) == ["* run", ".temp 27"]
    deck.write_text("* run\n.temp 27\n")
    with pytest.raises(SystemExit):
        deck_patch.header(deck)


def test_shift_moves_gates_only():
    lines = deck_patch.subcircuits((CASES / "cells.spice").read_text())["block"]
    count = gradient_shift.shifted(lines, "IN", -0.39, "gradient0")
    assert count == 1
    assert lines[0].split()[2] == "IN_gradient0"
    assert lines[1].split()[2] == "IN2"
    assert lines[-1] == "VIN_gradient0 IN_gradient0 IN dc -0.00039"


def test_shift_picks_devices_by_drain_or_source():
    lines = deck_patch.subcircuits((CASES / "cells.spice").read_text())["block"]
    lines.append("X2 VSS IN OTHER VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5")
    count = gradient_shift.shifted(lines, "IN", 0.5, "gradient0", "OTHER")
    assert count == 1
    assert lines[0].split()[2] == "IN"
    assert lines[3].split()[2] == "IN_gradient0"
    with pytest.raises(SystemExit):
        gradient_shift.shifted(lines, "IN", 0.5, "gradient1", "NOWHERE")


def test_shift_of_an_absent_gate_fails():
    lines = deck_patch.subcircuits((CASES / "cells.spice").read_text())["block"]
    with pytest.raises(SystemExit):
        gradient_shift.shifted(lines, "OUT", 1.0, "gradient0")      # OUT is a drain, never a gate


def test_half_perimeter():
    assert slodrop_floorplan.half_perimeter([(0, 0), (3, -4), (1, 2)]) == 9
    assert slodrop_floorplan.half_perimeter([(5, 5)]) == 0
