# ================================================================================================
# post.py   one bench run's figures for signoff
# ================================================================================================
"""Figures of one bench run: `python3 -m poibias.post BENCH`, from the repository root.

signoff sets SIGNOFF_DIR (the run folder holding BENCH.dat; for trip, trip_f.dat and trip_l.dat;
for function, also floor.dat), SIGNOFF_VDD (the corner's nominal VDD in volts) and SIGNOFF_TEMP.
Figures print to stdout as `name = number`, one a line. Anything that keeps a figure from being
measured (a missing, truncated or garbled file, a missing column, an empty window) prints a message
on stderr and exits with status 1, with nothing on stdout. A broken invariant of the function bench
is a figure (`errors`) and is also listed on stderr. A bad command line exits with status 2.
"""

from __future__ import annotations

import math
import os
import sys
from pathlib import Path

from poibias import measure
from poibias.measure import MeasureError
from poibias.wave import WaveError, read_wave

IO = measure.OUTPUTS

# bench: (columns the file must hold, measure function, whether it needs the corner's VDD)
BENCHES = {
    "bias": (("time", "vdd", *IO, "ivdd"), measure.bias_figures, False),
    "line": (("time", "vdd", *IO), measure.line_figures, False),
    "startup": (("time", "vdd", "pd", "rdy", *IO), measure.startup_figures, True),
    "kick": (("time", "pd", "kg", "ik", *IO), measure.kick_figures, True),
    "gm": (("temp", "gm"), measure.gm_figures, False),
    "rdy": (("time", "vdd", "pd", "rdy", "io"), measure.rdy_share_figures, True),
    "wake": (("time", "vdd", "pd", *IO), measure.wake_figures, True),
    "en": (("time", "vdd", "pd", "rdy", "en0", *IO), measure.en_figures, True),
    "trim_ends": (("time", "vdd", "pd", "rdy", "kg", "vds", *IO), measure.trim_ends_figures, True),
    "rdy_op": (("time", "vdd", "rdy", *IO), measure.rdy_op_figures, True),
    # the sequence, and its closing sweep that gives the RDY floor
    "function": ({"function": ("time", "vdd", "pd", "rdy", *IO, "ivdd"),
                  "floor": ("tsweep", "vsweep", "rdysweep")}, measure.function_run_figures, True),
    # two DC sweeps, a file each ({file stem: columns}); the function takes them in this order
    "trip": ({"trip_f": measure.TRIP_COLUMNS, "trip_l": measure.TRIP_COLUMNS},
             measure.trip_figures, True),
}

# printed as integers, or with 4 significant digits; the rest with 6
INTEGER = {"errors", "settled", "code", "codes"}
DIGITS4 = {"rdy_frac", "f_share", "l_share", "release_share", "rdy_floor_v"}


def env(name: str) -> str:
    """A variable that signoff sets for the run; an error when it is missing or empty."""
    value = os.environ.get(name, "").strip()
    if not value:
        raise MeasureError(f"environment variable {name} is not set")
    return value


def _vdd() -> float:
    text = env("SIGNOFF_VDD")
    try:
        vnom = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not math.isfinite(vnom) or vnom <= 0:
        raise MeasureError(f"SIGNOFF_VDD must be a positive voltage, not {text!r}")
    return vnom


def line(name: str, value, integer=INTEGER, digits4=DIGITS4) -> str:
    """One figure as signoff reads it: an integer, 4 or 6 significant digits."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number ({value})")
    if name in integer:
        return f"{name} = {int(value)}"
    return f"{name} = {value:.4g}" if name in digits4 else f"{name} = {value:.6g}"


def figures(bench: str) -> tuple[list[str], list[measure.Issue]]:
    """The printed lines and the issues of one bench run, from the environment's run folder."""
    columns, fn, needs_vdd = BENCHES[bench]
    files = columns if isinstance(columns, dict) else {bench: columns}
    folder = Path(env("SIGNOFF_DIR"))
    waves = [read_wave(folder / f"{stem}.dat", required=cols) for stem, cols in files.items()]
    found, issues = fn(*waves, _vdd()) if needs_vdd else fn(*waves)
    lines = []
    for name, value in found.items():
        for v in value if isinstance(value, list) else [value]:
            lines.append(line(name, v))
    return lines, issues


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else list(argv)
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m poibias.post BENCH  (BENCH: {' '.join(BENCHES)})",
              file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        lines, issues = figures(bench)
    except (WaveError, MeasureError) as err:
        print(f"poibias.post {bench}: error: {err}", file=sys.stderr)
        return 1
    label = "error" if bench == "function" else "note"
    for issue in issues:
        print(f"poibias.post {bench}: {label}: {issue}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
