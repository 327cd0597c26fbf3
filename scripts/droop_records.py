#!/usr/bin/env python3
"""Long droop records through the model: trips against threshold margin and
droop width, with the input noise from the model bench's .noise run."""

import argparse
import csv
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import slodrop_model as model  # noqa: E402

MARGINS_MV = [-100, -50, -20, -10, -5, -2, -1, 1, 2, 5, 10, 20]
WIDTHS_NS = [10, 30, 100, 300, 1000, 3000]

# A droop this deep and this long must be caught within the detection delay.
MUST_TRIP_MARGIN_MV = -50
MUST_TRIP_WIDTH_NS = 100


def load(path):
    """The fitted model and its noise from a model bench's model.json."""
    results = json.loads(Path(path).read_text())
    try:
        divider = model.Divider(**results["divider"])
        comparator = model.Comparator(**results["comparator"])
        vth_fall = results["vth_fall_mv"][model.UNTRIMMED_CODE] / 1000
        noise = results["noise_uvrms"] * 1e-6
        corner = results["corner"]
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError("%s is not a model bench's result: %s" % (path, error)) from None
    return corner, divider, comparator, vth_fall, noise


def records(divider, comparator, vth_fall, noise, count, seed):
    """One row per margin and width."""
    trips, detected = model.droop_record(
        divider, comparator, vth_fall, np.array(MARGINS_MV) / 1000, np.array(WIDTHS_NS) * 1e-9,
        count, noise, seed)
    rows = []
    for i, margin in enumerate(MARGINS_MV):
        for j, width in enumerate(WIDTHS_NS):
            rows.append({"margin_mv": margin, "width_ns": width, "droops": count,
                         "trips": int(trips[i, j]), "detected": int(detected[i, j])})
    return rows


def false_trips(rows):
    return sum(row["trips"] for row in rows if row["margin_mv"] > 0)


def missed_trips(rows):
    return sum(row["droops"] - row["detected"] for row in rows
               if row["margin_mv"] <= MUST_TRIP_MARGIN_MV and row["width_ns"] >= MUST_TRIP_WIDTH_NS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results", nargs="+", help="model.json of each corner")
    parser.add_argument("--out", required=True, help="CSV of every corner's record")
    parser.add_argument("--count", type=int, default=200, help="droops per margin and width")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    table = []
    failed = False
    for index, path in enumerate(arguments.results):
        corner, divider, comparator, vth_fall, noise = load(path)
        rows = records(divider, comparator, vth_fall, noise, arguments.count, arguments.seed + index)
        for row in rows:
            table.append(dict(corner=corner, **row))
        false, missed = false_trips(rows), missed_trips(rows)
        print("%s: threshold %.1f mV, noise %.0f uV rms, %d droops, false trips %d, missed trips %d"
              % (corner, vth_fall * 1000, noise * 1e6, len(rows) * arguments.count, false, missed))
        failed |= missed > 0

    with open(arguments.out, "w", newline="") as output:
        writer = csv.DictWriter(output, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
