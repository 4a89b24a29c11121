# ================================================================================================
# rules.py   latch-up reach and wide-metal spacing counts on a GDS
# ================================================================================================
# python3 -m poibias.rules [--zero] GDS CELL prints one count a line (`name = count`), flat over
# the cell's hierarchy. A file or cell that cannot be read exits with status 1 and prints no count.
# With --zero, any count above 0 also exits with status 1, after the counts.
from __future__ import annotations

import math
import sys
from pathlib import Path

import klayout.db as db

# ---- layers (layer, datatype) ------------------------------------------------------------------
ACTIV     = (1, 0)
CONT      = (6, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METALN    = ((10, 0), (30, 0), (50, 0), (67, 0))       # Metal2 to Metal5
TOPMETAL2 = (134, 0)

# ---- rules in um -------------------------------------------------------------------------------
TIE_REACH = 20.0
#                 space  width  run
M1_WIDE      = (0.22,  0.30,  1.0)
MX_WIDE      = (0.24,  0.39,  1.0)
MX_WIDE_LONG = (0.60,  10.0,  10.0)
TM2_WIDE     = (5.00,  5.00,  50.0)

# The reach is a polygon inscribed in the 20 um circle, so it errs on the strict side by 2 nm.
CIRCLE_POINTS = 128


class RulesError(Exception):
    """A GDS or cell that cannot be checked."""


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    # A GDS stream opens with its HEADER record; KLayout would read other formats too.
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise RulesError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: unreadable ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise RulesError(f"{path}: no cell {cell_name}")
    if cell.bbox().empty():
        raise RulesError(f"{path}: cell {cell_name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def markers(pairs):
    return pairs.polygons(1).merged().count()


def latch_up(layers, dbu):
    activ, psd, nwell, cont = layers
    n_active = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    return (n_active - reach).merged().count()


def wide_space(metal, rule, dbu):
    space, width, run = (round(value / dbu) for value in rule)
    # parts wider than the rule
    wide = metal.sized(-(width // 2)).sized(width // 2) & metal
    outline = wide.edges()

    # A two-layer separation check skips polygons that overlap, so it would miss a notch beside a
    # wide part and two wide lines joined by a narrow strap. Take every space and notch instead,
    # and keep those whose run along a wide part's outline is long enough.
    pairs = metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run + 1)
    found = db.EdgePairs()
    for pair in pairs.each():
        if any((db.Edges(edge) & outline).length() > run for edge in (pair.first, pair.second)):
            found.insert(pair)
    return markers(found)


def counts(path, cell_name):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    metals = [region(layout, cell, layer) for layer in METALN]
    feol = [region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, CONT)]
    return {
        "lu_b":         latch_up(feol, dbu),
        "m1_wide":      wide_space(region(layout, cell, METAL1), M1_WIDE, dbu),
        "mx_wide":      sum(wide_space(metal, MX_WIDE, dbu) for metal in metals),
        "mx_wide_long": sum(wide_space(metal, MX_WIDE_LONG, dbu) for metal in metals),
        "tm2_wide":     wide_space(region(layout, cell, TOPMETAL2), TM2_WIDE, dbu),
    }


def main(argv):
    args = argv[1:]
    zero = args[:1] == ["--zero"]
    if zero:
        args = args[1:]
    if len(args) != 2:
        print("usage: python3 -m poibias.rules [--zero] GDS CELL", file=sys.stderr)
        return 2
    try:
        figures = counts(*args)
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    broken = [name for name, value in figures.items() if value]
    if zero and broken:
        print(f"rules: {args[1]} breaks {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
