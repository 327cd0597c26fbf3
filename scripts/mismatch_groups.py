#!/usr/bin/env python3
"""Rerun mismatch samples of a signoff run with one group of devices' mismatch taken out.

The kit's high-voltage MOSFETs and poly resistors divide their mismatch draw by
sqrt(l*w*mult) and use mult nowhere else, so a huge mult removes a device's
mismatch and leaves its current alone. Every other device keeps its own draw,
because each instance still takes its draw in the same order.
"""

import argparse
import csv
import fnmatch
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from deck_patch import copy_run

NO_MISMATCH = "1e12"
# devices whose models were checked to use mult in the mismatch term alone
MULT_ONLY_IN_MISMATCH = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                         "sky130_fd_pr__res_high_po"}
NETLISTS = ["cells.spice", "run.sp"]
SAMPLE = re.compile(r"(?P<corner>\w+)_sample_(?P<sample>\d+)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small"
                   r"|no such command|unable to open|undefined parameter", re.I | re.M)


class GroupError(Exception):
    pass


def parse_pattern(pattern):
    """CELL:INSTANCE, each a shell pattern, matched without regard to case."""
    cell, colon, instance = pattern.partition(":")
    if not colon or not cell or not instance:
        raise GroupError(f"{pattern!r} is not CELL:INSTANCE")
    return cell.lower(), instance.lower()


def set_mult(line, value):
    """The instance line with mult=value, replacing a mult that it had."""
    fields = line.split()
    kept = [field for field in fields if not field.lower().startswith("mult=")]
    return " ".join(kept + [f"mult={value}"])


def patch_netlist(text, patterns, value=NO_MISMATCH):
    """(text, {pattern: [cell.instance, ...]}) with mult set on every instance that a pattern names."""
    wanted = [(pattern, *parse_pattern(pattern)) for pattern in patterns]
    hits = {pattern: [] for pattern in patterns}
    lines, cell = text.splitlines(), None
    for number, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1].lower()
            continue
        if fields[0].lower() == ".ends":
            cell = None
            continue
        if cell is None or not fields[0].upper().startswith("X"):
            continue
        instance = fields[0].lower()
        named = [pattern for pattern, cell_pattern, instance_pattern in wanted
                 if fnmatch.fnmatchcase(cell, cell_pattern) and fnmatch.fnmatchcase(instance, instance_pattern)]
        if not named:
            continue
        model = next((field for field in fields[1:] if field.startswith("sky130_fd_pr__")), None)
        if model not in MULT_ONLY_IN_MISMATCH:
            raise GroupError(f"{cell} {fields[0]} is {model or 'no kit device'}, whose mult was not checked")
        lines[number] = set_mult(line, value)
        for pattern in named:
            hits[pattern].append(f"{cell}.{instance}")
    return "\n".join(lines) + "\n", hits


def figures(log, names):
    """The named figures that a deck echoed, each exactly once, as printed."""
    values = {}
    for key, value in FIGURE.findall(log):
        if key in names:
            if key in values:
                raise GroupError(f"{key} printed twice")
            try:
                float(value)
            except ValueError:
                raise GroupError(f"{key} is not a number: {value!r}") from None
            values[key] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise GroupError("missing from the log: " + ", ".join(missing))
    return values


def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or found:
        raise GroupError(f"{folder}: ngspice failed (exit {done.returncode}): {'; '.join(found[:3])}")
    return log


def rerun(run, out, patterns, names, value):
    """Figures of one sample rerun with the group's mismatch out, and those that signoff printed."""
    place = SAMPLE.fullmatch(run.name)
    if not place:
        raise GroupError(f"{run} is not a sample's folder (CORNER_sample_N)")
    original = figures((run / "run.log").read_text() if (run / "run.log").is_file() else "", names)
    folder = copy_run(run, out / run.name)
    hits = {pattern: [] for pattern in patterns}
    for name in NETLISTS:
        path = folder / name
        text, found = patch_netlist(path.read_text(), patterns, value)
        path.write_text(text)
        for pattern, devices in found.items():
            hits[pattern] += devices
    if unmatched := [pattern for pattern, devices in hits.items() if not devices]:
        raise GroupError(f"{run.name}: nothing matches {', '.join(unmatched)}")
    return place["corner"], int(place["sample"]), figures(simulate(folder), names), original, hits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=Path, help="sample folders, RUN/spec/BENCH/CORNER_sample_N")
    parser.add_argument("--group", required=True)
    parser.add_argument("--devices", nargs="*", default=[],
                        help="CELL:INSTANCE patterns; none reruns the samples as they were")
    parser.add_argument("--figures", required=True, help="names the deck prints, with commas between them")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--mult", default=NO_MISMATCH,
                        help="mult given to the group's devices; with 1, or no devices, the figures must be signoff's")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    names = [name for name in args.figures.split(",") if name]

    try:
        if not names:
            raise GroupError("no figures named")
        if not 1 <= args.jobs <= 2:
            raise GroupError("run one or two simulations at a time")
        args.out.mkdir(parents=True, exist_ok=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda run: rerun(run.resolve(), args.out.resolve(), args.devices,
                                                      names, args.mult), args.runs))
    except (GroupError, OSError) as error:
        print(f"mismatch groups: {error}", file=sys.stderr)
        return 1

    # the same draws with nothing changed must give signoff's own figures exactly
    if not args.devices or float(args.mult) == 1:
        differ = [f"{corner} sample {sample} {name}: {original[name]} against {found[name]}"
                  for corner, sample, found, original, _ in results for name in names
                  if found[name] != original[name]]
        if differ:
            print("mismatch groups: reruns differ from signoff's:\n  " + "\n  ".join(differ), file=sys.stderr)
            return 1
        print(f"{len(results)} samples rerun, every figure as signoff printed it")

    table = args.out / "figures.csv"
    with open(table, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["group", "where", "figure", "value"])
        for corner, sample, found, _, _ in sorted(results, key=lambda result: result[:2]):
            for name in names:
                writer.writerow([args.group, f"{corner} sample {sample}", name, found[name]])
    devices = sorted({device for result in results for found in result[4].values() for device in found})
    print(f"{args.group}: mismatch out of {len(devices)} devices ({', '.join(devices)}), {table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
