#!/usr/bin/env python3
"""Spread of the bias currents over mismatch samples, with all mismatch and with groups taken out."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

from values_table import ValuesError, read_rows

# signoff's row, the deck's figure and its column in the table
CURRENTS = [
    ("bias_loop", "loop_ua", "Loop"),
    ("bias_nbias_unit", "nbias_unit_ua", "NBIAS unit"),
    ("bias_pbias_unit", "pbias_unit_ua", "PBIAS unit"),
    ("bias_feeds", "feeds_ua", "Feeds"),
    ("bias_stacks", "stacks_ua", "Stacks"),
    ("bias_stage2", "stage2_ua", "Stage 2"),
    ("bias_output", "output_ua", "Output"),
    ("bias_vaon", "vaon_ua", "VAON"),
]
FIGURES = [figure for _, figure, _ in CURRENTS]
ALL = "all"
PLACE = re.compile(r"(?P<corner>[\w.+-]+) sample (?P<sample>\d+)")


class SpreadError(ValuesError):
    pass


def place(path, where):
    found = PLACE.fullmatch(where)
    if not found:
        raise SpreadError(f"{path}: {where!r} is not one sample")
    return found["corner"], int(found["sample"])


def add(samples, path, corner, sample, figure, value):
    figures = samples.setdefault(corner, {}).setdefault(sample, {})
    if figure in figures:
        raise SpreadError(f"{path}: {figure} at {corner} sample {sample} is given twice")
    figures[figure] = value


def read_signoff(path):
    """{corner: {sample: {figure: value}}} from a signoff run's spec/values.csv."""
    rows = {row: figure for row, figure, _ in CURRENTS}
    samples = {}
    for row, where, value in read_rows(path, rows):
        add(samples, path, *place(path, where), rows[row], value)
    return samples


def read_group(path):
    """(group, {corner: {sample: {figure: value}}}) from a figures.csv of scripts/mismatch_groups.py."""
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path} is missing")
    groups, samples = set(), {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"group", "where", "figure", "value"} <= set(table.fieldnames):
            raise SpreadError(f"{path} has no group, where, figure and value columns")
        for line in table:
            if line["figure"] not in FIGURES:
                continue
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise SpreadError(f"{path}: {line['figure']} at {line['where']} is {line['value']!r}") from None
            if not math.isfinite(value):
                raise SpreadError(f"{path}: {line['figure']} at {line['where']} is {value}")
            groups.add(line["group"])
            add(samples, path, *place(path, line["where"] or ""), line["figure"], value)
    if len(groups) != 1:
        raise SpreadError(f"{path} holds groups {sorted(groups)}, not one")
    return groups.pop(), samples


def spread(samples, corner, count):
    """{figure: (mean, sigma, sigma/mean)} over samples 1 to count, each with every figure."""
    found = samples.get(corner, {})
    wanted = set(range(1, count + 1))
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise SpreadError(f"{corner}: samples missing {missing[:10]}, unexpected {extra[:10]}")
    result = {}
    for figure in FIGURES:
        values = []
        for sample in sorted(found):
            if figure not in found[sample]:
                raise SpreadError(f"{corner} sample {sample} has no {figure}")
            values.append(found[sample][figure])
        mean = statistics.fmean(values)
        if not mean > 0:
            raise SpreadError(f"{corner}: the mean of {figure} is {mean}")
        sigma = statistics.stdev(values)
        result[figure] = (mean, sigma, sigma / mean)
    return result


def table(columns, rst=False):
    """One column a current: mean and sigma with all mismatch, then sigma/mean in % with all
    mismatch and without each group."""
    head = [""] + [label for _, _, label in CURRENTS]
    body = [["Mean (uA)"] + [f"{columns[ALL][figure][0]:.3f}" for figure in FIGURES],
            ["Sigma (uA)"] + [f"{columns[ALL][figure][1]:.3f}" for figure in FIGURES]]
    for name, found in columns.items():
        label = "All mismatch (%)" if name == ALL else f"Without {name} (%)"
        body.append([label] + [f"{found[figure][2] * 100:.1f}" for figure in FIGURES])
    if not rst:
        lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
        return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in body])
    widths = [max(len(row[column]) for row in [head] + body) for column in range(len(head))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in body]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run with all mismatch")
    parser.add_argument("groups", nargs="*", help="figures.csv of each group taken out")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--rst", action="store_true", help="a reStructuredText table")
    args = parser.parse_args(argv)

    try:
        if args.samples < 2:
            raise SpreadError("a sigma needs 2 or more samples")
        columns = {ALL: spread(read_signoff(args.values), args.corner, args.samples)}
        for path in args.groups:
            group, samples = read_group(path)
            if group in columns:
                raise SpreadError(f"group {group} is given twice")
            columns[group] = spread(samples, args.corner, args.samples)
    except ValuesError as error:
        print(f"bias spread: {error}", file=sys.stderr)
        return 1

    print(table(columns, args.rst))
    print(f"\n{args.samples} samples at {args.corner} from {args.values}"
          + "".join(f"\n  and {path}" for path in args.groups))
    return 0


if __name__ == "__main__":
    sys.exit(main())
