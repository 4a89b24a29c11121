# ================================================================================================
# table.py   reading the project's CSV tables and figure logs
# ================================================================================================
"""What the project reads back: CSV tables (signoff's spec/values.csv, the records' files) and the
`name = number` logs that post-processors and command benches print."""

from __future__ import annotations

import csv
import math
import re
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


FIGURE = re.compile(r"([A-Za-z_]\w*) = (\S+)")


def read_figures(text: str, source: str) -> tuple[dict[str, list[float]], list[str]]:
    """Figures ("name = number" lines, a name may repeat) and messages ("poibias." lines) of a
    log. Any other line, or a value that is not a finite number, raises TableError."""
    figures: dict[str, list[float]] = {}
    messages = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("poibias."):
            messages.append(line)
            continue
        match = FIGURE.fullmatch(line)
        if not match:
            raise TableError(f"{source}: line {number}: garbled figure: {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise TableError(f"{source}: line {number}: garbled value: {line!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{source}: line {number}: not a finite value: {line!r}")
        figures.setdefault(match.group(1), []).append(value)
    return figures, messages
