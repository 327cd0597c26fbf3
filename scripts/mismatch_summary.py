#!/usr/bin/env python3
"""Threshold mismatch statistics from the per-sample rows of a signoff sim run."""

import argparse
import re
import statistics
import sys
from dataclasses import dataclass

from values_table import ValuesError, read_rows

FIGURES = {
    "mismatch_vth_fall": "vth_fall_mv",
    "mismatch_vth_rise": "vth_rise_mv",
    "mismatch_hysteresis": "hyst_mv",
}
PLACE = re.compile(r"(?P<corner>[\w.+-]+) sample (?P<sample>\d+)")
HYSTERESIS_FLOOR_MV = 20


class MismatchError(ValuesError):
    pass


@dataclass
class Summary:
    corner: str
    count: int
    fall_mean: float
    fall_sigma: float
    rise_mean: float
    rise_sigma: float
    hyst_lowest: float
    hyst_lowest_sample: int
    hyst_highest: float
    hyst_highest_sample: int
    hyst_under_floor: int


def read_samples(path):
    """{corner: {sample: {figure: value}}} from spec/values.csv."""
    found = {}
    for row, where, value in read_rows(path, FIGURES):
        place = PLACE.fullmatch(where)
        if not place:
            raise MismatchError(f"{path}: {row} at {where!r} is not one sample")
        figures = found.setdefault(place["corner"], {}).setdefault(int(place["sample"]), {})
        if FIGURES[row] in figures:
            raise MismatchError(f"{path}: {row} at {where} is given twice")
        figures[FIGURES[row]] = value
    return found


def summarize(corner, samples, count, floor=HYSTERESIS_FLOOR_MV):
    """Statistics of one corner, which must hold samples 1 to count with every figure."""
    wanted = set(range(1, count + 1))
    if set(samples) != wanted:
        missing = sorted(wanted - set(samples))
        extra = sorted(set(samples) - wanted)
        raise MismatchError(f"{corner}: samples missing {missing[:10]}, unexpected {extra[:10]}")
    for sample, figures in sorted(samples.items()):
        if lacking := sorted(set(FIGURES.values()) - set(figures)):
            raise MismatchError(f"{corner} sample {sample} has no {', '.join(lacking)}")

    falls = [samples[sample]["vth_fall_mv"] for sample in sorted(samples)]
    rises = [samples[sample]["vth_rise_mv"] for sample in sorted(samples)]
    hysteresis = sorted((samples[sample]["hyst_mv"], sample) for sample in samples)
    lowest, highest = hysteresis[0], max(hysteresis, key=lambda pair: (pair[0], -pair[1]))
    under = sum(value < floor for value, _ in hysteresis)
    return Summary(corner, count, statistics.fmean(falls), statistics.stdev(falls),
                   statistics.fmean(rises), statistics.stdev(rises), *lowest, *highest, under)


def table(summaries, floor=HYSTERESIS_FLOOR_MV):
    lines = [
        "| Corner | Samples | Falling mean (mV) | Falling sigma (mV) | Rising mean (mV) | Rising sigma (mV) "
        f"| Lowest hysteresis (mV) | Highest hysteresis (mV) | Hysteresis under {floor:g} mV |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for one in summaries:
        lines.append(
            f"| {one.corner} | {one.count} | {one.fall_mean:.2f} | {one.fall_sigma:.2f} "
            f"| {one.rise_mean:.2f} | {one.rise_sigma:.2f} "
            f"| {one.hyst_lowest:.2f} (sample {one.hyst_lowest_sample}) "
            f"| {one.hyst_highest:.2f} (sample {one.hyst_highest_sample}) | {one.hyst_under_floor} |"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--floor", type=float, default=HYSTERESIS_FLOOR_MV, help="least hysteresis in mV")
    args = parser.parse_args(argv)

    try:
        if args.samples < 2:
            raise MismatchError("a sigma needs 2 or more samples")
        found = read_samples(args.values)
        summaries = [summarize(corner, found.get(corner, {}), args.samples, args.floor)
                     for corner in args.corners.split(",")]
    except ValuesError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1

    print(table(summaries, args.floor))
    print(f"\nSamples from {args.values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
