"""Reading the waveform files that the poibias benches write.

A bench writes one file with ngspice `wrdata` under `set wr_singlescale` and `set wr_vecnames`:
a header line of vector names, then one row per point, whitespace-separated, SI units. For example

     time            pd              io0             v(b)
     0.00000000e+00  0.00000000e+00  0.00000000e+00  0.00000000e+00

Anything that is not exactly that is an error (WaveError), never a silent zero: a missing file,
no header, no rows, a short row (a truncated file), a file cut inside its last line, a token that
is not a number, NaN or inf, a repeated or missing column, and a time column that does not strictly
increase.
"""

from __future__ import annotations

import warnings
from pathlib import Path

import numpy as np


class WaveError(Exception):
    """A waveform file that cannot be read as the benches write it."""


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def _data_lines(path: Path, header: int):
    """(line number, tokens) of each non-blank line after the header line (0-based `header`)."""
    with path.open(encoding="ascii", errors="replace") as f:
        for number, line in enumerate(f, start=1):
            tokens = line.split()
            if number > header + 1 and tokens:
                yield number, tokens


def _scan(path: Path, header: int, names: list[str]) -> None:
    """Find the first row that is short, long or not numbers, and raise WaveError naming it."""
    for number, tokens in _data_lines(path, header):
        if len(tokens) != len(names):
            raise WaveError(f"{path}: line {number}: {len(tokens)} values where the header names "
                            f"{len(names)} (truncated or garbled row)")
        for name, token in zip(names, tokens):
            if not _is_number(token):
                raise WaveError(f"{path}: line {number}: column {name}: not a number: {token!r}")


def _line_of_row(path: Path, header: int, row: int) -> int:
    """File line number of data row `row` (0-based)."""
    for k, (number, _) in enumerate(_data_lines(path, header)):
        if k == row:
            return number
    raise WaveError(f"{path}: no data row {row}")


def read_wave(path, required=()) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file (wr_singlescale, wr_vecnames) into {name: column}.

    `required` lists the columns the caller needs; any one missing is an error. When the file has a
    `time` column it must strictly increase.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    with path.open("rb") as f:
        f.seek(0, 2)
        if f.tell() == 0:
            raise WaveError(f"{path}: empty file")
        f.seek(-1, 2)
        if f.read(1) != b"\n":
            raise WaveError(f"{path}: truncated: the last line has no line end")

    header, names = -1, []
    with path.open(encoding="ascii", errors="replace") as f:
        for header, line in enumerate(f):
            names = line.split()
            if names:
                break
    if not names:
        raise WaveError(f"{path}: empty file")
    if any(_is_number(name) for name in names):
        raise WaveError(f"{path}: line {header + 1}: no header of vector names "
                        "(write with `set wr_vecnames`)")
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise WaveError(f"{path}: repeated column name(s): {' '.join(dup)}")
    missing = [name for name in required if name not in names]
    if missing:
        raise WaveError(f"{path}: missing column(s): {' '.join(missing)} "
                        f"(file has: {' '.join(names)})")

    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")      # an empty table is reported below
            data = np.loadtxt(path, skiprows=header + 1, comments=None, ndmin=2,
                              dtype=np.float64, encoding="ascii")
    except ValueError as err:
        _scan(path, header, names)
        raise WaveError(f"{path}: {err}") from None
    if data.size == 0:
        raise WaveError(f"{path}: no data rows")
    if data.shape[1] != len(names):
        _scan(path, header, names)
        raise WaveError(f"{path}: {data.shape[1]} columns where the header names {len(names)}")

    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise WaveError(f"{path}: line {_line_of_row(path, header, int(r))}: column {names[c]}: "
                        f"{data[r, c]} is not a finite number")
    wave = {name: np.ascontiguousarray(data[:, k]) for k, name in enumerate(names)}
    if "time" in wave:
        step = np.diff(wave["time"])
        if (step <= 0).any():
            r = int(np.argmax(step <= 0)) + 1
            raise WaveError(f"{path}: line {_line_of_row(path, header, r)}: time does not "
                            f"increase ({wave['time'][r - 1]:.9g} s, then {wave['time'][r]:.9g} s)")
    return wave
