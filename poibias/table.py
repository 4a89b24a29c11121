# ================================================================================================
# table.py   reading the project's CSV tables
# ================================================================================================
"""CSV tables that the project reads back: signoff's spec/values.csv and the records' files."""

from __future__ import annotations

import csv
import math
from pathlib import Path


class TableError(ValueError):
    """A CSV file that is not the table it should be."""


def read_csv(path, columns, text=()) -> list[dict]:
    """Rows of a CSV file whose header is exactly `columns`, as dicts: the `text` columns as
    non-empty strings, the rest as finite floats. Blank lines are skipped. A missing file, another
    header, a short or long row, an empty text cell or a value that is not a finite number raises
    TableError naming the file and line."""
    path, columns = Path(path), list(columns)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="", encoding="utf-8") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != columns:
        raise TableError(f"{path}: header is not {','.join(columns)}")
    out = []
    for number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(columns):
            raise TableError(f"{path}: line {number}: {len(fields)} fields, not {len(columns)}")
        row = {}
        for name, cell in zip(columns, fields):
            if name in text:
                if not cell:
                    raise TableError(f"{path}: line {number}: {name} is empty")
                row[name] = cell
                continue
            try:
                value = float(cell)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise TableError(f"{path}: line {number}: {name} {cell!r} is not a finite number")
            row[name] = value
        out.append(row)
    return out
