"""Lines of a signoff run's spec/values.csv, each value a finite number."""

import csv
import math
from pathlib import Path


class ValuesError(Exception):
    pass


def read_rows(path, rows):
    """(row, where, value) of each line whose row is one of rows."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    found = []
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not table.fieldnames or not {"row", "where", "value"} <= set(table.fieldnames):
            raise ValuesError(f"{path} has no row, where and value columns")
        for line in table:
            if line["row"] not in rows:
                continue
            where = line["where"] or ""
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path}: {line['row']} at {where} is {line['value']!r}") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path}: {line['row']} at {where} is {value}")
            found.append((line["row"], where, value))
    return found
