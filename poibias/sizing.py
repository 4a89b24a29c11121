"""Sizing tables for poibias from the kit's models, and the lookup that reads them.

    python -m poibias.sizing gmid|inv|core|all [--core PATH] [--jobs 1|2]

gmid  gm/ID tables of sg13_lv_nmos and sg13_lv_pmos: W = 4 um, L = 0.5, 1, 2, 4, 8 um,
      |VDS| = 0.4 V, VSB = 0, |VGS| 0.15 to 1.0 V in 10 mV steps, one `.dc` per device and
      corner; gm, gds, ids and cgg are the PSP instance's operating-point values.
      -> sizing/gmid_<nmos|pmos>_<corner>.tsv
inv   delay of a small inverter family (NMOS W = 0.3, 0.5, 1 um, L = 0.13 um, PMOS twice the
      NMOS width) into 5, 10, 20, 50 fF, input edges 50 ps, at the corner's VDD.
      -> sizing/inv_delay_<corner>.tsv
core  the beta-multiplier core alone (ip/poibias_core.sp, NBD tied to NBG) on VDD plateaus of
      1.08, 1.2 and 1.32 V: its VDD current at each and the change across the supply range.
      -> sizing/core_supply.tsv

Corners are the project's: tt (mos_tt, res_typ, cap_typ, 27 C, 1.2 V), slow (mos_ss, res_wcs,
cap_wcs, -20 C, 1.08 V), fast (mos_ff, res_bcs, cap_bcs, 85 C, 1.32 V). Decks go to
build/sizing/, at most two ngspice at a time, one thread each.

`lookup(table, col, at_col, value, **match)` interpolates a table, e.g. ID/W at gm/ID = 14
for L = 4 um: `lookup("sizing/gmid_nmos_tt.tsv", "id_w", "gm_id", 14, l_um=4)`.
"""

from __future__ import annotations

import argparse
import hashlib
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from poibias.spice import Deck, models, run_all

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "sizing"
BUILD = ROOT / "build" / "sizing"
CORE_NETLIST = ROOT / "ip" / "poibias_core.sp"
CORE_PORTS = ["VDD", "VSS", "NBD", "NBG", "PB", "PDB"]  # PDB: the N2 footer, high (PD low) here


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    temp: float  # C
    vdd: float  # V, the corner's supply


CORNERS = {
    "tt": Corner("tt", "mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
    "slow": Corner("slow", "mos_ss", "res_wcs", "cap_wcs", -20.0, 1.08),
    "fast": Corner("fast", "mos_ff", "res_bcs", "cap_bcs", 85.0, 1.32),
}

# gm/ID sweep
GMID_W = 4.0  # um
GMID_L = [0.5, 1.0, 2.0, 4.0, 8.0]  # um
GMID_VDS = 0.4  # V, magnitude
GMID_VGS = np.round(np.arange(15, 101) * 0.01, 2)  # 0.15 .. 1.00 V, 86 points
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# inverter family
INV_WN = [0.3, 0.5, 1.0]  # um, PMOS is 2x
INV_L = 0.13  # um
INV_CLOAD = [5.0, 10.0, 20.0, 50.0]  # fF
INV_EDGE = 50e-12  # s, 0 to 100 % linear ramp
INV_T_RISE = 0.5e-9  # s, input rising edge starts
INV_T_FALL = 3.5e-9  # s, input falling edge starts
INV_T_STOP = 7.0e-9

# core supply run: VDD breakpoints (time s, V) and the plateaus read
CORE_VDD_PWL = [
    (0.0, 0.0), (10e-6, 1.08), (60e-6, 1.08), (70e-6, 1.2),
    (120e-6, 1.2), (130e-6, 1.32), (180e-6, 1.32),
]
CORE_PLATEAUS = [(1.08, 60e-6), (1.2, 120e-6), (1.32, 180e-6)]  # (V, plateau end)
CORE_WINDOW = 5e-6  # s, final value = mean of the last 5 us of a plateau
CORE_FLAT = 0.2  # %, a final value must be flat within this (the plan's settling rule)
CORE_KICK = 2e-6  # A into NBG until 20 us
CORE_KICK_OFF = (20e-6, 20.1e-6)


# --------------------------------------------------------------------------- tables


class TableError(ValueError):
    """A table file that cannot be read as written, or a lookup it cannot answer."""


@dataclass
class Table:
    """A TSV table: '#' comment lines, one row of column names, rows of values.
    A column is numeric when every entry parses as a finite number, text when none does."""

    columns: list[str]
    values: dict[str, np.ndarray]
    comments: list[str] = field(default_factory=list)
    source: str = "<table>"

    def __len__(self) -> int:
        return len(next(iter(self.values.values()))) if self.values else 0

    def col(self, name: str) -> np.ndarray:
        if name not in self.values:
            raise TableError(f"{self.source}: no column {name!r} (columns: {self.columns})")
        return self.values[name]

    def where(self, **match) -> "Table":
        """Rows whose columns equal the given values; a (lo, hi) tuple selects a range."""
        keep = np.ones(len(self), dtype=bool)
        for name, want in match.items():
            c = self.col(name)
            if isinstance(want, tuple):
                if len(want) != 2 or c.dtype.kind != "f":
                    raise TableError(f"{self.source}: range {name}={want!r} needs (lo, hi) on a number column")
                keep &= (c >= min(want)) & (c <= max(want))
            elif c.dtype.kind == "f":
                keep &= np.isclose(c, float(want), rtol=1e-9, atol=1e-12)
            else:
                keep &= c == str(want)
        if not keep.any():
            have = {k: sorted(set(self.col(k).tolist()))[:12] for k in match}
            raise TableError(f"{self.source}: no rows where {match} (values there: {have})")
        return Table(self.columns, {k: v[keep] for k, v in self.values.items()},
                     self.comments, self.source)


def parse_table(text: str, source: str = "<table>") -> Table:
    comments: list[str] = []
    header: list[str] | None = None
    rows: list[list[str]] = []
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    for n, line in enumerate(lines, start=1):
        if header is None and line.startswith("#"):
            comments.append(line[1:].strip())
            continue
        if not line.strip():
            raise TableError(f"{source}:{n}: blank line inside the table")
        fields = line.rstrip("\r").split("\t")
        if header is None:
            header = [f.strip() for f in fields]
            if any(not h for h in header) or len(set(header)) != len(header):
                raise TableError(f"{source}:{n}: bad column names {header}")
            continue
        if len(fields) != len(header):
            raise TableError(f"{source}:{n}: {len(fields)} fields, header has {len(header)}")
        rows.append([f.strip() for f in fields])
    if header is None or not rows:
        raise TableError(f"{source}: no column names or no rows")
    values: dict[str, np.ndarray] = {}
    for j, name in enumerate(header):
        cells = [r[j] for r in rows]
        nums = []
        for c in cells:
            try:
                nums.append(float(c))
            except ValueError:
                nums.append(None)
        parsed = [x for x in nums if x is not None]
        if len(parsed) == len(cells):
            arr = np.array(parsed, dtype=float)
            if not np.all(np.isfinite(arr)):
                bad = int(np.flatnonzero(~np.isfinite(arr))[0])
                raise TableError(f"{source}: column {name!r} row {bad + 1}: {cells[bad]!r} is not finite")
            values[name] = arr
        elif not parsed:
            if any(not c for c in cells):
                raise TableError(f"{source}: column {name!r} has an empty cell")
            values[name] = np.array(cells, dtype=str)
        else:
            bad = next(i for i, x in enumerate(nums) if x is None)
            raise TableError(f"{source}: column {name!r} row {bad + 1}: {cells[bad]!r} is not a number")
    return Table(header, values, comments, source)


def read_table(path) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    return parse_table(path.read_text(), str(path))


def format_table(comments: list[str], columns: list[str], rows: list[list], fmt: dict[str, str]) -> str:
    out = [f"# {c}" if c else "#" for c in comments]
    out.append("\t".join(columns))
    for r in rows:
        if len(r) != len(columns):
            raise TableError(f"row {r} does not fit columns {columns}")
        cells = []
        for name, v in zip(columns, r):
            if isinstance(v, str):
                cells.append(v)
            else:
                if not np.isfinite(v):
                    raise TableError(f"column {name}: {v} is not finite")
                cells.append(format(v, fmt.get(name, ".6g")))
        out.append("\t".join(cells))
    return "\n".join(out) + "\n"


def lookup(table, col: str, at_col: str, value: float, **match) -> float:
    """`col` where `at_col` equals `value`, linear between neighbouring rows.

    `table` is a Table or a path. `match` narrows the rows first: `l_um=4` keeps L = 4 um,
    `vgs=(0.3, 1.0)` keeps a range. The rows are taken in file order; the value must be
    crossed exactly once there, else this raises (out of range, or ambiguous: narrow it)."""
    t = table if isinstance(table, Table) else read_table(table)
    if match:
        t = t.where(**match)
    x, y = t.col(at_col), t.col(col)
    if x.dtype.kind != "f" or y.dtype.kind != "f":
        raise TableError(f"{t.source}: {col!r} and {at_col!r} must be number columns")
    if len(x) < 2:
        raise TableError(f"{t.source}: {len(x)} row(s) where {match}; need two to interpolate")
    value = float(value)
    if not np.isfinite(value):
        raise TableError(f"lookup at {at_col}={value}")
    hits: list[float] = []
    seen_rows: set[int] = set()
    for i in range(len(x) - 1):
        x0, x1 = x[i], x[i + 1]
        if x0 == value or x1 == value:
            j = i if x0 == value else i + 1
            if j not in seen_rows:
                seen_rows.add(j)
                hits.append(float(y[j]))
            continue
        if (x0 - value) * (x1 - value) < 0:
            hits.append(float(y[i] + (y[i + 1] - y[i]) * (value - x0) / (x1 - x0)))
    if not hits:
        raise TableError(
            f"{t.source}: {at_col}={value} outside {x.min():.6g}..{x.max():.6g} where {match}")
    if len(hits) > 1:
        raise TableError(
            f"{t.source}: {at_col}={value} is crossed {len(hits)} times where {match}; "
            f"narrow the rows (e.g. a range on the sweep column)")
    return hits[0]


# --------------------------------------------------------------------------- helpers


def utc_date() -> str:
    out = subprocess.run(["date", "-u"], capture_output=True, text=True, check=True).stdout.strip()
    if not out:
        raise RuntimeError("date -u printed nothing")
    return out


def ngspice_version() -> str:
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise RuntimeError(f"cannot read the ngspice version from: {out[:200]!r}")
    return f"ngspice-{m.group(1)}"


def crossing(t: np.ndarray, y: np.ndarray, level: float, rising: bool, after: float) -> float:
    """First time after `after` that y crosses `level` in the given direction (linear)."""
    s = y - level
    i0 = int(np.searchsorted(t, after))
    for i in range(max(i0, 1), len(t)):
        a, b = s[i - 1], s[i]
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return float(t[i - 1] + (t[i] - t[i - 1]) * a / (a - b))
    raise RuntimeError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} after {after:.4g} s")


def window_mean(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> tuple[float, float]:
    """Time-weighted mean of y over [t0, t1] and its spread (max - min) there."""
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 3:
        raise RuntimeError(f"window {t0:.4g}..{t1:.4g} s holds {np.count_nonzero(inside)} points")
    tw = np.concatenate(([t0], t[inside], [t1]))
    yw = np.interp(tw, t, y)
    mean = float(np.sum(0.5 * (yw[1:] + yw[:-1]) * np.diff(tw)) / (t1 - t0))
    return mean, float(yw.max() - yw.min())


def _libs(c: Corner, res_cap: bool) -> str:
    m = models()
    lines = [f".lib {m / 'cornerMOSlv.lib'} {c.mos}"]
    if res_cap:
        lines += [f".lib {m / 'cornerRES.lib'} {c.res}", f".lib {m / 'cornerCAP.lib'} {c.cap}"]
    return "\n".join(lines)


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def _control(name: str, vecs: list[str], analysis: str) -> list[str]:
    """The deck's control block: one thread, save only `vecs`, run `analysis`, write them to name.txt."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vecs),
        analysis,
        f"wrdata {name}.txt " + " ".join(vecs),
        ".endc",
        ".end",
        "",
    ]


# --------------------------------------------------------------------------- gm/ID


def gmid_deck(kind: str, c: Corner) -> Deck:
    dev = DEVICES[kind]
    s = 1 if kind == "nmos" else -1  # PMOS: source and bulk at 0, gate and drain below it
    name = f"gmid_{kind}_{c.name}"
    inst = [f"xm{i} d g 0 0 {dev} w={GMID_W:g}u l={l:g}u" for i, l in enumerate(GMID_L)]
    vecs = ["v(g)"] + [f"@n.xm{i}.n{dev}[{p}]" for i in range(len(GMID_L))
                       for p in ("ids", "gm", "gds", "cgg")]
    text = "\n".join([
        f"* gm/ID sweep of {dev}, W = {GMID_W:g} um, L = {' '.join(f'{l:g}' for l in GMID_L)} um,"
        f" |VDS| = {GMID_VDS:g} V, VSB = 0, {c.name}",
        _libs(c, res_cap=False),
        f".temp {c.temp:g}",
        f"vd d 0 {s * GMID_VDS:g}",
        "vg g 0 0",
        *inst,
        *_control(name, vecs, f"dc vg {s * GMID_VGS[0]:g} {s * GMID_VGS[-1]:g} {s * 0.01:g}"),
    ])
    return Deck(name, text, [f"{name}.txt"])


def gmid_rows(kind: str, vec: dict[str, np.ndarray]) -> list[list[float]]:
    """Table rows from one sweep; checks the sweep and that gm agrees with d(ids)/d(vgs)."""
    dev = DEVICES[kind]
    vgs = np.abs(vec["v(g)"])
    if len(vgs) != len(GMID_VGS) or not np.allclose(vgs, GMID_VGS, atol=1e-6):
        raise RuntimeError(f"{kind}: the sweep has {len(vgs)} points, not {len(GMID_VGS)} at 0.15..1.0 V")
    rows = []
    for i, l in enumerate(GMID_L):
        p = {q: vec[f"@n.xm{i}.n{dev}[{q}]"] for q in ("ids", "gm", "gds", "cgg")}
        ids = p["ids"]
        if not (np.all(ids > 0) or np.all(ids < 0)):
            raise RuntimeError(f"{kind} L={l}: ids changes sign or is zero in the sweep")
        ids = np.abs(ids)
        if np.any(p["gm"] <= 0) or np.any(p["gds"] <= 0) or np.any(p["cgg"] <= 0):
            raise RuntimeError(f"{kind} L={l}: gm, gds or cgg not positive in the sweep")
        # gm from the model against a central difference of ids (interior points, where the
        # 10 mV step is small against the curvature): a wrong vector name or sign shows here
        fd = (ids[2:] - ids[:-2]) / (vgs[2:] - vgs[:-2])
        err = np.abs(fd / p["gm"][1:-1] - 1)
        if err.max() > 0.05:
            k = int(np.argmax(err)) + 1
            raise RuntimeError(f"{kind} L={l}: gm differs from d(ids)/d(vgs) by {err.max():.1%} at {vgs[k]} V")
        for k in range(len(vgs)):
            rows.append([
                l, vgs[k], ids[k] / GMID_W, p["gm"][k] / ids[k], p["gds"][k] / ids[k],
                ids[k] / (GMID_W * l), p["cgg"][k] / (GMID_W * l) * 1e15,
            ])
    return rows


GMID_COLUMNS = ["l_um", "vgs", "id_w", "gm_id", "gds_id", "id_wl", "cgg_wl"]
GMID_FMT = {"l_um": "g", "vgs": ".2f", "id_w": ".6e", "gm_id": ".5g", "gds_id": ".5g",
            "id_wl": ".6e", "cgg_wl": ".5g"}


def do_gmid(jobs: int) -> list[Path]:
    decks = [gmid_deck(k, CORNERS[c]) for k in DEVICES for c in CORNERS]
    res = run_all(decks, BUILD, jobs)
    date, ver = utc_date(), ngspice_version()
    written = []
    for kind in DEVICES:
        for cname, c in CORNERS.items():
            name = f"gmid_{kind}_{cname}"
            rows = gmid_rows(kind, res[name][f"{name}.txt"])
            comments = [
                f"gm/ID table of {DEVICES[kind]}, corner {cname}",
                f"generated by: python -m poibias.sizing gmid (poibias/sizing.py), {ver}, {date}",
                f"model library: cornerMOSlv.lib {c.mos}; temperature {c.temp:g} C",
                f"device: {DEVICES[kind]} W = {GMID_W:g} um, ng = 1; L = {', '.join(f'{l:g}' for l in GMID_L)} um",
                f"bias: |VDS| = {GMID_VDS:g} V, VSB = 0, |VGS| swept 0.15 to 1.00 V in 10 mV (.dc)",
                "gm, gds, ids, cgg: the PSP instance's operating-point values at each point;",
                "  gm checked against a central difference of ids within 5 %",
                "columns: l_um = L (um); vgs = |VGS| (V); id_w = |ID|/W (A/um); gm_id = gm/ID (1/V);",
                "  gds_id = gds/ID (1/V); id_wl = |ID|/(W L), current per gate area (A/um2);",
                "  cgg_wl = Cgg/(W L), gate capacitance per gate area (fF/um2)",
            ]
            path = TABLES / f"{name}.tsv"
            TABLES.mkdir(parents=True, exist_ok=True)
            path.write_text(format_table(comments, GMID_COLUMNS, rows, GMID_FMT))
            read_table(path)  # what was written reads back
            written.append(path)
    return written


# --------------------------------------------------------------------------- inverters


def inv_cases() -> list[tuple[float, float]]:
    return [(wn, cl) for wn in INV_WN for cl in INV_CLOAD]


def inv_deck(c: Corner) -> Deck:
    name = f"inv_delay_{c.name}"
    v = c.vdd
    src = [(0, 0), (INV_T_RISE, 0), (INV_T_RISE + INV_EDGE, v),
           (INV_T_FALL, v), (INV_T_FALL + INV_EDGE, 0), (INV_T_STOP, 0)]
    body = []
    for i, (wn, cl) in enumerate(inv_cases()):
        body += [
            f"xn{i} o{i} in 0 0 sg13_lv_nmos w={wn:g}u l={INV_L:g}u",
            f"xp{i} o{i} in vdd vdd sg13_lv_pmos w={2 * wn:g}u l={INV_L:g}u",
            f"c{i} o{i} 0 {cl:g}f",
        ]
    vecs = ["v(in)"] + [f"v(o{i})" for i in range(len(inv_cases()))]
    text = "\n".join([
        f"* inverter delay family, {c.name}: NMOS W = {', '.join(f'{w:g}' for w in INV_WN)} um,"
        f" L = {INV_L:g} um, PMOS 2x; loads {', '.join(f'{x:g}' for x in INV_CLOAD)} fF",
        _libs(c, res_cap=False),
        f".temp {c.temp:g}",
        f"vdd vdd 0 {v:g}",
        f"vin in 0 {_pwl(src)}",
        *body,
        *_control(name, vecs, f"tran 1p {INV_T_STOP:g} 0 2p"),
    ])
    return Deck(name, text, [f"{name}.txt"])


def inv_rows(c: Corner, vec: dict[str, np.ndarray]) -> list[list[float]]:
    t, vin, v = vec["time"], vec["v(in)"], c.vdd
    t_in_r = crossing(t, vin, v / 2, True, 0.0)
    t_in_f = crossing(t, vin, v / 2, False, INV_T_FALL)
    rows = []
    for i, (wn, cl) in enumerate(inv_cases()):
        y = vec[f"v(o{i})"]
        for when, want in ((INV_T_RISE, v), (INV_T_FALL, 0.0)):
            got = float(np.interp(when, t, y))
            if abs(got - want) > 0.01 * v:
                raise RuntimeError(f"{c.name} inverter {i}: output {got:.3f} V, not settled to {want:g} V before the edge")
        t50f = crossing(t, y, v / 2, False, INV_T_RISE)
        t90f = crossing(t, y, 0.9 * v, False, INV_T_RISE)
        t10f = crossing(t, y, 0.1 * v, False, INV_T_RISE)
        t50r = crossing(t, y, v / 2, True, INV_T_FALL)
        t10r = crossing(t, y, 0.1 * v, True, INV_T_FALL)
        t90r = crossing(t, y, 0.9 * v, True, INV_T_FALL)
        if max(t10f, t50f, t90f) > INV_T_FALL:
            raise RuntimeError(f"{c.name} inverter {i}: output still falling at the next edge")
        rows.append([wn, 2 * wn, cl, v, (t50f - t_in_r) * 1e12, (t50r - t_in_f) * 1e12,
                     (t10f - t90f) * 1e12, (t90r - t10r) * 1e12])
    return rows


INV_COLUMNS = ["wn_um", "wp_um", "cload_ff", "vdd", "tphl_ps", "tplh_ps", "tfall_ps", "trise_ps"]
INV_FMT = {"wn_um": "g", "wp_um": "g", "cload_ff": "g", "vdd": "g", "tphl_ps": ".4g",
           "tplh_ps": ".4g", "tfall_ps": ".4g", "trise_ps": ".4g"}


def do_inv(jobs: int) -> list[Path]:
    decks = [inv_deck(c) for c in CORNERS.values()]
    res = run_all(decks, BUILD, jobs)
    date, ver = utc_date(), ngspice_version()
    written = []
    for cname, c in CORNERS.items():
        name = f"inv_delay_{cname}"
        rows = inv_rows(c, res[name][f"{name}.txt"])
        comments = [
            f"inverter delay table, corner {cname}",
            f"generated by: python -m poibias.sizing inv (poibias/sizing.py), {ver}, {date}",
            f"model library: cornerMOSlv.lib {c.mos}; temperature {c.temp:g} C; VDD {c.vdd:g} V",
            f"inverter: sg13_lv_nmos W = wn_um, sg13_lv_pmos W = wp_um, both L = {INV_L:g} um,"
            " bulks on their rails; an ideal capacitor cload_ff to VSS as the only load",
            f"input: ideal source, linear 0-to-VDD edges of {INV_EDGE * 1e12:g} ps (0 to 100 %),"
            " one rising and one falling (.tran, 2 ps maximum step)",
            "columns: tphl_ps = input rising 50 % to output falling 50 %; tplh_ps = input falling 50 %"
            " to output rising 50 %;",
            "  tfall_ps, trise_ps = output 90-10 % and 10-90 % times (ps)",
        ]
        path = TABLES / f"{name}.tsv"
        TABLES.mkdir(parents=True, exist_ok=True)
        path.write_text(format_table(comments, INV_COLUMNS, rows, INV_FMT))
        read_table(path)
        written.append(path)
    return written


# --------------------------------------------------------------------------- core supply


def _core_lines(netlist: Path) -> list[list[str]]:
    """The lines of `.subckt poibias_core` .. `.ends` as words (continuations joined)."""
    if not netlist.is_file():
        raise FileNotFoundError(f"{netlist}: no core netlist (subcircuit poibias_core)")
    text = re.sub(r"\n[ \t]*\+", " ", netlist.read_text())
    body, inside = [], False
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) >= 2 and words[1].lower() == "poibias_core":
            inside = True
        if inside:
            body.append(words)
            if key == ".ends":
                return body
    if inside:
        raise ValueError(f"{netlist}: .subckt poibias_core has no .ends")
    raise ValueError(f"{netlist}: no .subckt poibias_core")


def core_ports(netlist: Path) -> list[str]:
    """Ports of `.subckt poibias_core` in the netlist."""
    head = _core_lines(netlist)[0]
    return [w for w in head[2:] if "=" not in w and w.lower() != "params:"]


def core_pb_diodes(netlist: Path) -> list[str]:
    """Instance names (lower case) of the PB diode branch: sg13_lv_pmos with drain and gate on
    PB and source on VDD (P2, however many units it has)."""
    names = []
    for w in _core_lines(netlist)[1:]:
        if w[0][0].lower() == "x" and len(w) >= 6 and w[5].lower() == "sg13_lv_pmos":
            d, g, s = (x.upper() for x in w[1:4])
            if d == "PB" and g == "PB" and s == "VDD":
                names.append(w[0].lower())
    if not names:
        raise ValueError(f"{netlist}: no sg13_lv_pmos diode on PB (drain and gate PB, source VDD)")
    return names


def _pb_vec(inst: str) -> str:
    return f"@n.xcore.{inst}.nsg13_lv_pmos[ids]"


def core_deck(c: Corner, netlist: Path, pb_diodes: list[str]) -> Deck:
    name = f"core_supply_{c.name}"
    t_end = CORE_VDD_PWL[-1][0]
    kick = [(0, CORE_KICK), (CORE_KICK_OFF[0], CORE_KICK), (CORE_KICK_OFF[1], 0), (t_end, 0)]
    vecs = ["i(vdd)", "v(vdd)", "v(nbg)", "v(pb)"] + [_pb_vec(x) for x in pb_diodes]
    text = "\n".join([
        f"* poibias_core alone, NBD tied to NBG, VDD 1.08 -> 1.2 -> 1.32 V, {c.name}",
        _libs(c, res_cap=True),
        f".temp {c.temp:g}",
        f".include {netlist}",
        f"vdd vsup 0 {_pwl(CORE_VDD_PWL)}",
        "rvdd vsup vdd 1",
        f"istart 0 nbg {_pwl(kick)}",
        "xcore vdd 0 nbg nbg pb vdd poibias_core",
        ".options method=gear reltol=1e-4",
        *_control(name, vecs, f"tran 10n {t_end:g} 0 100n"),
    ])
    return Deck(name, text, [f"{name}.txt"])


def _plateaus(c: Corner, what: str, t: np.ndarray, i: np.ndarray) -> tuple[list, list[str]]:
    """[corner, branch, I at each plateau (uA), change_pct, flat_pct] and any problems."""
    currents, flats, problems = [], [], []
    for vdd, t_end in CORE_PLATEAUS:
        mean, spread = window_mean(t, i, t_end - CORE_WINDOW, t_end)
        if mean <= 0:
            raise RuntimeError(f"{c.name} {what}: current {mean:.3g} A at {vdd} V")
        flat = 100 * spread / mean
        if flat > CORE_FLAT:
            problems.append(f"{c.name} {what}: not settled at {vdd} V (spread {flat:.3f} % over the last 5 us)")
        currents.append(mean * 1e6)
        flats.append(flat)
    change = 100 * (currents[2] - currents[0]) / currents[1]
    return [c.name, what, *currents, change, max(flats)], problems


def core_rows(c: Corner, vec: dict[str, np.ndarray], pb_diodes: list[str]) -> tuple[list, list[str]]:
    """Rows for the PB diode branch (sum of the P2 units' ids) and for the core's VDD current."""
    t = vec["time"]
    for vdd, t_end in CORE_PLATEAUS:
        vmean, _ = window_mean(t, vec["v(vdd)"], t_end - CORE_WINDOW, t_end)
        if abs(vmean - vdd) > 0.005:
            raise RuntimeError(f"{c.name}: VDD at the core is {vmean:.4f} V, not {vdd} V")
    ids = [vec[_pb_vec(x)] for x in pb_diodes]
    if not all(np.all(x >= 0) for x in ids) and not all(np.all(x <= 0) for x in ids):
        raise RuntimeError(f"{c.name}: the PB diode units' ids change sign")
    pb = np.abs(np.sum(ids, axis=0))
    row_pb, prob_pb = _plateaus(c, "pb_diode", t, pb)
    row_vdd, prob_vdd = _plateaus(c, "vdd", t, -vec["i(vdd)"])
    return [row_pb, row_vdd], prob_pb + prob_vdd


CORE_COLUMNS = ["corner", "branch", "i_108_ua", "i_120_ua", "i_132_ua", "change_pct", "flat_pct"]
CORE_FMT = {"i_108_ua": ".5g", "i_120_ua": ".5g", "i_132_ua": ".5g", "change_pct": ".3f",
            "flat_pct": ".3f"}


def do_core(jobs: int, netlist: Path = CORE_NETLIST) -> Path:
    netlist = Path(netlist).resolve()
    ports = core_ports(netlist)
    if [p.upper() for p in ports] != CORE_PORTS:
        raise ValueError(f"{netlist}: poibias_core ports are {ports}, expected {CORE_PORTS}")
    pb_diodes = core_pb_diodes(netlist)
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]
    decks = [core_deck(c, netlist, pb_diodes) for c in CORNERS.values()]
    res = run_all(decks, BUILD, jobs)
    date, ver = utc_date(), ngspice_version()
    rows, problems = [], []
    for cname, c in CORNERS.items():
        name = f"core_supply_{cname}"
        r, prob = core_rows(c, res[name][f"{name}.txt"], pb_diodes)
        rows += r
        problems += prob
    try:
        shown = netlist.relative_to(ROOT)
    except ValueError:
        shown = netlist
    comments = [
        "core-only supply run: poibias_core with NBD tied to NBG, alone",
        f"generated by: python -m poibias.sizing core (poibias/sizing.py), {ver}, {date}",
        f"core netlist: {shown} (sha256 {digest}...)",
        "corners: tt = mos_tt res_typ cap_typ 27 C; slow = mos_ss res_wcs cap_wcs -20 C;"
        " fast = mos_ff res_bcs cap_bcs 85 C",
        "VDD through 1 ohm: 0 to 1.08 V in 10 us, held to 60 us; to 1.2 V in 10 us, held 50 us;"
        " to 1.32 V in 10 us, held 50 us",
        "start-up: 2 uA forced into NBG until 20 us, off by 20.1 us; .tran gear, reltol 1e-4, 100 ns maximum step",
        f"branch pb_diode: the PB diode branch, the sum of the ids of {', '.join(pb_diodes)}"
        " (sg13_lv_pmos with drain and gate on PB, source on VDD)",
        "branch vdd: the core's whole VDD current (every branch it has)",
        "i_*_ua: time-weighted mean of the last 5 us of each plateau (uA)",
        "change_pct = (I(1.32 V) - I(1.08 V)) / I(1.2 V) x 100; the plan's budget is 2 % (target)",
        f"flat_pct: largest (max - min) / mean over those windows (%); a window above {CORE_FLAT:g} % has not settled",
    ]
    path = TABLES / "core_supply.tsv"
    TABLES.mkdir(parents=True, exist_ok=True)
    text = format_table(comments, CORE_COLUMNS, rows, CORE_FMT)
    path.write_text(text)
    read_table(path)
    print(text, end="")
    if problems:
        raise RuntimeError("; ".join(problems))
    return path


# --------------------------------------------------------------------------- main


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m poibias.sizing", description=__doc__.split("\n\n")[0])
    ap.add_argument("part", choices=["gmid", "inv", "core", "all"])
    ap.add_argument("--core", type=Path, default=CORE_NETLIST,
                    help="netlist holding .subckt poibias_core (default: ip/poibias_core.sp)")
    ap.add_argument("--jobs", type=int, default=2, choices=[1, 2], help="ngspice runs at once")
    a = ap.parse_args(argv)
    if a.part in ("gmid", "all"):
        for p in do_gmid(a.jobs):
            print(f"wrote {p.relative_to(ROOT)}")
    if a.part in ("inv", "all"):
        for p in do_inv(a.jobs):
            print(f"wrote {p.relative_to(ROOT)}")
    if a.part in ("core", "all"):
        p = do_core(a.jobs, a.core)
        print(f"wrote {p.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
