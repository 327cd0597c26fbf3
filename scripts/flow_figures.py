#!/usr/bin/env python3
"""Print the sequencer flow's worst slacks and routing violations from its reports."""

import argparse
import re
import sys

NUMBER = r"-?\d+(?:\.\d+)?"
SECTION = re.compile(r"^== (\S+)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
SLACK = re.compile(r"^\s*(" + NUMBER + r")\s+slack \((?:MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (" + NUMBER + r")\s*$")
COMPLAINT = re.compile(r"^\s*(Warning|Error)\b", re.I)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."

SECTIONS = ["check_setup", "max", "min", "end"]
AGREEMENT_NS = 0.0015


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ReportError(f"{path} is not text") from None


def split_sections(text, path):
    sections = {}
    name = None
    for line in text.splitlines():
        if match := SECTION.match(line):
            name = match[1]
            if name in sections:
                raise ReportError(f"{path}: section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    if list(sections) != SECTIONS:
        raise ReportError(f"{path}: sections {', '.join(sections) or 'none'}, expected {', '.join(SECTIONS)}")
    return sections


def worst_slack(lines, kind, path):
    """The smallest slack of the paths in one section, checked against the tool's own worst slack."""
    text = "\n".join(lines)
    blocks = re.split(r"(?m)^Startpoint: ", text)[1:]
    if not blocks:
        raise ReportError(f"{path}: no {kind} paths")

    slacks = []
    for block in blocks:
        types = [match[1] for line in block.splitlines() if (match := PATH_TYPE.match(line))]
        found = [float(match[1]) for line in block.splitlines() if (match := SLACK.match(line))]
        if types != [kind] or len(found) != 1:
            raise ReportError(f"{path}: a {kind} path without exactly one path type {kind} and one slack")
        slacks.append(found[0])

    stated = [float(match[2]) for line in lines if (match := WORST.match(line)) and match[1] == kind]
    if len(stated) != 1:
        raise ReportError(f"{path}: no single worst {kind} slack line")
    if abs(stated[0] - min(slacks)) > AGREEMENT_NS:
        raise ReportError(f"{path}: worst {kind} slack {stated[0]} but its paths give {min(slacks)}")
    return min(slacks)


def corner_slacks(path):
    """(setup, hold) worst slacks in ns of one corner's report."""
    text = read_text(path)
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.match(line)]
    if complaints:
        raise ReportError(f"{path}: {complaints[0]}")
    sections = split_sections(text, path)
    if any(line.strip() for line in sections["check_setup"]):
        raise ReportError(f"{path}: check_setup reports a problem")
    return worst_slack(sections["max"], "max", path), worst_slack(sections["min"], "min", path)


def route_violations(path):
    """The detailed router's last violation count, from a log that ran to completion."""
    text = read_text(path)
    counts = VIOLATIONS.findall(text)
    if not counts or ROUTE_DONE not in text:
        raise ReportError(f"{path}: no completed detailed route with a violation count")
    return int(counts[-1])


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=REPORT")
    return name, path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="log of the detailed route")
    parser.add_argument("reports", nargs="+", type=corner_argument, help="CORNER=REPORT from flow/sta.tcl")
    arguments = parser.parse_args()

    names = [name for name, _ in arguments.reports]
    if len(set(names)) < len(names):
        parser.error("each corner once")

    try:
        slacks = {name: corner_slacks(path) for name, path in arguments.reports}
        violations = route_violations(arguments.route)
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")

    for name, (setup, hold) in slacks.items():
        print(f"{name}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
