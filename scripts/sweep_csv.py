#!/usr/bin/env python3
"""One CSV of the trim or overdrive sweep from the stretch rows of a signoff sim run."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from values_table import ValuesError, read_rows


@dataclass(frozen=True)
class Sweep:
    key: str
    steps: tuple
    rows: dict


SWEEPS = {
    "trim": Sweep("code", tuple(range(8)), {
        "vth_fall_mv": "trim_vth_fall_code{}",
        "vth_rise_mv": "trim_vth_rise_code{}",
        "hyst_mv": "trim_hyst_code{}",
    }),
    "overdrive": Sweep("overdrive_mv", (10, 20, 50, 100, 200), {
        "delay_ns": "overdrive_delay_{}mv",
    }),
}


class SweepError(ValuesError):
    pass


def read_values(path, sweep):
    """{(corner, step): {figure: value}} of the sweep's rows in spec/values.csv."""
    wanted = {row.format(step): (step, figure)
              for figure, row in sweep.rows.items() for step in sweep.steps}
    found = {}
    for row, corner, value in read_rows(path, wanted):
        if not corner or not corner.replace("_", "").isalnum():
            raise SweepError(f"{path}: {row} at {corner!r} is not one corner")
        step, figure = wanted[row]
        figures = found.setdefault((corner, step), {})
        if figure in figures:
            raise SweepError(f"{path}: {row} at {corner} is given twice")
        figures[figure] = value
    return found


def collect(found, sweep, corners):
    """Lines of the CSV in corner and step order; every figure must be there."""
    lines = []
    for corner in corners:
        for step in sweep.steps:
            figures = found.get((corner, step), {})
            if lacking := [figure for figure in sweep.rows if figure not in figures]:
                raise SweepError(f"{corner} {sweep.key} {step} has no {', '.join(lacking)}")
            lines.append({"corner": corner, sweep.key: step, **figures})
    return lines


def write_csv(path, lines, sweep):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        table = csv.DictWriter(stream, ["corner", sweep.key, *sweep.rows], lineterminator="\n")
        table.writeheader()
        for line in lines:
            table.writerow({name: f"{value:g}" if isinstance(value, float) else value
                            for name, value in line.items()})


def markdown(lines, sweep):
    columns = ["corner", sweep.key, *sweep.rows]
    text = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for line in lines:
        text.append("| " + " | ".join(f"{line[name]:.2f}" if isinstance(line[name], float) else str(line[name])
                                      for name in columns) + " |")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", choices=sorted(SWEEPS))
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--csv", required=True, help="file to write")
    args = parser.parse_args(argv)

    sweep = SWEEPS[args.sweep]
    try:
        lines = collect(read_values(args.values, sweep), sweep, args.corners.split(","))
    except ValuesError as error:
        print(f"{args.sweep}: {error}", file=sys.stderr)
        return 1

    write_csv(args.csv, lines, sweep)
    print(markdown(lines, sweep))
    print(f"\nWritten to {args.csv} from {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
