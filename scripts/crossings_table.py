#!/usr/bin/env python3
"""One table of the corner-crossing runs, from each run's spec/table.md."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class CrossingError(Exception):
    pass


def spec_rows(config, root=Path(".")):
    """[[spec]] entries of a configuration and everything that it includes, in include order."""
    rows, seen = [], set()

    def read(path):
        path = (root / path).resolve()
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise CrossingError(f"{path}: {error}") from None
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        rows.extend(data.get("spec", []))

    read(config)
    return rows


def label(row):
    return (row.get("about") or row["name"]).replace("|", r"\|")


def read_table(path):
    """{row label: {column: text}} from a spec/table.md written by signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} is missing")

    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    cells = [[cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 2 or cells[0] != COLUMNS or not all(re.fullmatch(r"-+", cell) for cell in cells[1]):
        raise CrossingError(f"{path} is not a signoff spec table")

    found = {}
    for line in cells[2:]:
        if len(line) != len(COLUMNS):
            raise CrossingError(f"{path}: a line has {len(line)} columns, not {len(COLUMNS)}")
        found[line[0]] = dict(zip(COLUMNS, line))
    return found


def verdict(row, entry):
    status = entry["Status"]
    for start, word in (("met", "pass"), ("missed", "missed"), ("measured", "reported"), ("not measured", "not measured")):
        if status.startswith(start):
            return word
    raise CrossingError(f"{row['name']}: unknown status {status!r}")


def limit_text(row):
    parts = [f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row]
    text = ", ".join(parts) or "no limit"
    return f"{text} (stretch)" if row.get("stretch") else text


def collect(rows, benches, crossings):
    """(headings, lines, counts, problems): a line a bench, figure and limit, a cell a crossing."""
    wanted = [row for row in rows
              if row.get("figure", "").rpartition(".")[0] in benches and not row.get("samples")]
    wanted.sort(key=lambda row: benches.index(row["figure"].rpartition(".")[0]))
    names = [crossing for crossing, _ in crossings]
    lines, problems, passed, binding = {}, [], 0, 0

    for crossing, folder in crossings:
        try:
            table = read_table(Path(folder) / "spec" / "table.md")
        except CrossingError as error:
            problems.append(f"{crossing}: {error}")
            table = None

        # Rows on the same figure and limit (droop at typical and droop) share a line.
        done = set()
        for row in wanted:
            bench, _, figure = row["figure"].rpartition(".")
            key = (bench, figure, limit_text(row))
            cells = lines.setdefault(key, dict.fromkeys(names, "not run"))
            if key in done:
                continue
            done.add(key)

            entry = None if table is None else table.get(label(row))
            if entry is None:
                if table is not None:
                    problems.append(f"{crossing}: row {row['name']} is not in its table")
                if not row.get("stretch"):
                    binding += 1
                continue

            value = f"{entry['Worst']} {entry['Unit']}".strip() or "none"
            word = verdict(row, entry)
            cells[crossing] = {"pass": value, "reported": value, "missed": f"{value}, missed"}.get(word, word)
            if not row.get("stretch") and word != "reported":
                binding += 1
                passed += word == "pass"
                if word != "pass":
                    problems.append(f"{crossing}: {row['name']} {word} ({value}, {limit_text(row)})")

    table = [list(key) + [cells[name] for name in names] for key, cells in lines.items()]
    return ["Bench", "Figure", "Limit"] + names, table, (passed, binding), problems


def markdown(headings, rows):
    text = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    text += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(text)


def restructured(headings, rows):
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headings] + [[f"``{cell}``" if index < 2 else cell for index, cell in enumerate(row)] for row in rows]:
        text += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="the configuration that the runs used")
    parser.add_argument("--benches", required=True, help="benches that every run holds, with spaces or commas between them")
    parser.add_argument("--rst", action="store_true", help="print a list-table for the design notes")
    parser.add_argument("crossings", nargs="+", metavar="NAME=FOLDER", help="each crossing and the --out folder of its run")
    args = parser.parse_args(argv)

    try:
        benches = [name for name in re.split(r"[\s,]+", args.benches) if name]
        crossings = [tuple(one.split("=", 1)) for one in args.crossings]
        if not benches or any(len(one) != 2 or not all(one) for one in crossings):
            raise CrossingError("give the benches, and each crossing as NAME=FOLDER")
        rows = spec_rows(args.config)
        if missing := [name for name in benches if not any(row.get("figure", "").startswith(name + ".") for row in rows)]:
            raise CrossingError(f"no [[spec]] row reads bench {', '.join(missing)}")
        headings, lines, (passed, binding), problems = collect(rows, benches, crossings)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print((restructured if args.rst else markdown)(headings, lines))
    print(f"\n{passed} of {binding} binding figures pass")
    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
