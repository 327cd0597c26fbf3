import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import droop_records  # noqa: E402

CASES = ROOT / "tests" / "cases" / "droop_records"


def row(margin, width, trips, detected, droops=10):
    return {"margin_mv": margin, "width_ns": width, "droops": droops, "trips": trips, "detected": detected}


def test_false_trips_count_only_droops_that_stay_above_the_threshold():
    rows = [row(-1, 300, 7, 0), row(1, 300, 2, 0), row(5, 3000, 1, 0), row(-50, 10, 3, 0)]
    assert droop_records.false_trips(rows) == 3


def test_missed_trips_count_deep_long_droops_not_caught_in_time():
    rows = [row(-50, 100, 10, 9), row(-100, 3000, 10, 10), row(-20, 3000, 10, 0),
            row(-50, 30, 0, 0), row(-100, 300, 10, 6)]
    assert droop_records.missed_trips(rows) == 1 + 4


def test_load_refuses_a_file_without_the_fitted_model():
    with pytest.raises(ValueError):
        droop_records.load(CASES / "not_a_model.json")


def test_load_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"corner": "tt", "divider": ')
    with pytest.raises(json.JSONDecodeError):
        droop_records.load(path)
