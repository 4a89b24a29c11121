# ================================================================================================
# datasheet.py   generated tables of the poibias datasheet
# ================================================================================================
"""Tables of docs/datasheet.md, rebuilt from signoff's results: `python3 -m poibias.datasheet`.

Each table is written between its two marker lines in the datasheet, and everything between them
is replaced. A missing or garbled input stops the run with a message and exit status 1, and the
datasheet is left as it was. `--figures pdcharge` is the post-processor of the datasheet's charge
deck under `signoff sim`, and prints its figures as `name = number`.
"""

from __future__ import annotations

import argparse
import json
import os
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from poibias import measure, spice
from poibias.measure import MeasureError
from poibias.table import TableError, read_csv, read_figures
from poibias.wave import WaveError, read_wave

ROOT = Path(__file__).resolve().parents[1]
DOC = Path("docs/datasheet.md")
BUILD = Path("build/signoff")
CORNERS = ("tt", "slow", "fast")
WIDTH = 99           # prose lines of the datasheet
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

MACRO = "signoff/poibias.toml"
BLOCKS = ("signoff/poibias_core.toml", "signoff/poibias_mirror.toml", "signoff/poibias_kick.toml",
          "signoff/poibias_pd.toml", "signoff/poibias_rdy.toml", "signoff/poibias_macro.toml")
DATASHEET_CONFIG = "datasheet/datasheet.toml"


class DatasheetError(Exception):
    """An input that cannot give a datasheet table."""


# ---- configurations and values -----------------------------------------------------------------

@dataclass(frozen=True)
class Spec:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None


@dataclass(frozen=True)
class Config:
    name: str
    path: Path
    specs: list[Spec]
    cells: list[str]
    drawn: list[str]
    files: list[Path]


def _load_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with path.open("rb") as f:
            return tomllib.load(f)
    except tomllib.TOMLDecodeError as err:
        raise DatasheetError(f"{path}: {err}") from None


def load_config(path, root=ROOT) -> Config:
    """A signoff configuration with its includes: [[spec]] rows in the order signoff lists them
    (included files first), the library's cells and those drawn (with a layout key)."""
    root = Path(root)
    specs, cells, drawn, seen = [], [], [], []
    library_layout = False

    def visit(file: Path):
        if file in seen:
            raise DatasheetError(f"{file}: included twice")
        seen.append(file)
        data = _load_toml(file)
        nonlocal library_layout
        for name in _as_list(data.get("include", [])):
            visit(root / name)
        library = data.get("library", {})
        cells.extend(library.get("cells", []))
        library_layout = library_layout or "layout" in library
        drawn.extend(cell["name"] for cell in data.get("cell", []) if "layout" in cell)
        for row in data.get("spec", []):
            specs.append(_spec(file, row))

    first = root / path
    visit(first)
    if library_layout:
        drawn = list(cells)
    name = first.name.removesuffix(".toml")
    return Config(name, first, specs, cells, [c for c in cells if c in drawn], seen)


def _as_list(value):
    return [value] if isinstance(value, str) else list(value)


def _spec(file: Path, row: dict) -> Spec:
    for key in ("name", "figure"):
        if key not in row:
            raise DatasheetError(f"{file}: a [[spec]] row has no {key}")
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        raise DatasheetError(f"{file}: row {row['name']} has neither min nor max")
    return Spec(row["name"], row["figure"], row.get("about", row["name"]), row.get("unit", ""),
                low, high)


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path) -> list[Value]:
    """signoff's spec/values.csv. A missing file, another header, a short row or a value that is
    not a finite number raises DatasheetError."""
    try:
        rows = read_csv(path, VALUE_COLUMNS, text=("row", "where", "unit", "netlist"))
    except TableError as err:
        raise DatasheetError(f"{err} (run signoff on its configuration first)") from None
    return [Value(**row) for row in rows]


def read_report(path) -> dict[str, float]:
    """The figures of a signoff report.json."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file (run signoff on its configuration first)")
    try:
        figures = json.loads(path.read_text(encoding="utf-8"))["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as err:
        raise DatasheetError(f"{path}: not a signoff report ({err})") from None
    return figures


# ---- results table -----------------------------------------------------------------------------

def worst(spec: Spec, values: list[Value]) -> Value:
    """The value nearest to violating its limit (least margin to the nearer bound), or the one
    furthest past it; the first listed wins a tie."""
    def margin(v: Value) -> float:
        sides = []
        if spec.low is not None:
            sides.append(v.value - spec.low)
        if spec.high is not None:
            sides.append(spec.high - v.value)
        return min(sides)
    return min(values, key=margin)


def format_number(value: float) -> str:
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def format_limit(spec: Spec) -> str:
    low, high = spec.low, spec.high
    if low is not None and high is not None:
        return f"{format_number(low)} to {format_number(high)}"
    if high is not None:
        return f"at most {format_number(high)}"
    return f"at least {format_number(low)}"


def format_where(where: str) -> str:
    text = re.sub(r" temp=(-?[\d.]+)", r", \1 C", where)
    text = re.sub(r" vdd=([\d.]+)", r", \1 V", text)
    text = re.sub(r" code=(\d+)(\.0)?", r", code \1", text)
    text = re.sub(r" en=([01])(\.0)?", lambda m: ", enables " + ("high" if m[1] == "1" else "low"),
                  text)
    return re.sub(r" sample (\d+)", r", sample \1", text)


def macro_view(config: Config) -> str:
    prefix = os.path.commonprefix(config.cells)
    prefix = prefix[:prefix.rfind("_") + 1]
    drawn = [c.removeprefix(prefix) for c in config.drawn]
    if not drawn:
        return "schematic"
    if len(drawn) == len(config.cells):
        return "extracted"
    names = drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]
    return f"extracted {names}, other blocks schematic"


def block_view(netlist: str, where: str) -> str:
    views = {"layout": "extracted", "schematic": "schematic"}
    if netlist not in views:
        raise DatasheetError(f"{where}: netlist {netlist!r} is neither layout nor schematic")
    return views[netlist]


def results_rows(config: Config, values: list[Value], macro: bool, source: str) -> list[list[str]]:
    """One table line a [[spec]] row: parameter, limit, worst (where), unit, view."""
    known = {spec.name: spec for spec in config.specs}
    for v in values:
        if v.row not in known:
            raise DatasheetError(f"{source}: row {v.row} is in no [[spec]] of {config.path}")
        if v.unit != known[v.row].unit:
            raise DatasheetError(f"{source}: row {v.row}: unit {v.unit!r}, the limit says "
                                 f"{known[v.row].unit!r}")
    lines = []
    for spec in config.specs:
        mine = [v for v in values if v.row == spec.name]
        if spec.figure.split(".")[0] == "model":
            view = "model against transistors"
        elif "_sch_" in spec.figure:        # a command bench's own run on the schematics (pd_state)
            view = "schematic"
        elif macro:
            view = macro_view(config)
        else:
            views = {block_view(v.netlist, source) for v in mine}
            view = views.pop() if len(views) == 1 else "extracted"
        if len(mine) > 1 and len({v.value for v in mine}) == 1:
            wheres = ("; ".join(format_where(v.where) for v in mine) if len(mine) <= 4
                      else f"all {len(mine)} runs")
            shown = f"{format_number(mine[0].value)} ({wheres})"
        elif mine:
            w = worst(spec, mine)
            shown = f"{format_number(w.value)} ({format_where(w.where)})"
        else:
            shown = "not measured"
        lines.append([spec.about, format_limit(spec), shown, spec.unit, view])
    return lines


def markdown_table(header: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(cell.replace("|", "/") for cell in row) + " |" for row in rows]
    return out


def results_table(root=ROOT, build=BUILD) -> list[str]:
    root, build = Path(root), Path(build)
    parts = [(MACRO, True)] + [(block, False) for block in BLOCKS]
    rows, sources, limits = [], [], []
    for path, macro in parts:
        config = load_config(path, root)
        source = build / config.name / "spec" / "values.csv"
        rows += results_rows(config, read_values(root / source), macro, str(source))
        sources.append(f"`{source}`")
        limits += [f"`{file.relative_to(root)}`" for file in config.files]
    return [f"The table below was generated by `python3 -m poibias.datasheet` from signoff's "
            f"values in {', '.join(sources[:-1])} and {sources[-1]}, and from the rows and limits "
            f"in {', '.join(limits[:-1])} and {limits[-1]}.", "",
            *markdown_table(["parameter", "limit", "worst (where)", "unit", "view"], rows)]


# ---- wake-up and RDY timing --------------------------------------------------------------------

def post_figures(path) -> dict[str, float]:
    """`name = number` lines of a post-processor's log, every line a figure (the last value of a
    repeated name)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        figures, messages = read_figures(path.read_text(encoding="utf-8"), str(path))
    except TableError as err:
        raise DatasheetError(f"not a figure: {err}") from None
    if messages:
        raise DatasheetError(f"{path}: not a figure: {messages[0]!r}")
    return {name: values[-1] for name, values in figures.items()}


def timing_table(root=ROOT, build=BUILD) -> list[str]:
    root, build = Path(root), Path(build)
    source = build / "poibias" / "spec" / "values.csv"
    values = read_values(root / source)
    rows = []
    for corner in CORNERS:
        def at(row):
            found = [v.value for v in values if v.row == row and v.where == corner]
            if len(found) != 1:
                raise DatasheetError(f"{source}: {len(found)} values of {row} at {corner}")
            return found[0]
        rows.append([corner, f"{at('wakeup'):.2f}", f"{at('rdy_time'):.2f}",
                     f"{at('rdy_early'):.3f}"])
    return [f"The table below was generated by `python3 -m poibias.datasheet` from `{source}`.", "",
            *markdown_table(["corner", "wake-up (us)", "PD to RDY (us)",
                             "least output share while RDY is high"], rows)]


def floor_table(root=ROOT, build=BUILD) -> list[str]:
    """RDY floor of every function run of the macro's signoff run, by corner."""
    root, build = Path(root), Path(build)
    runs = build / "poibias" / "spec" / "function"
    rows = []
    for corner in CORNERS:
        nominal = post_figures(root / runs / corner / "post.log")
        samples = [post_figures(log) for log in sorted((root / runs).glob(f"{corner}_sample_*/"
                                                                            "post.log"))]
        for figures, where in [(nominal, corner)] + [(f, "a sample") for f in samples]:
            if "rdy_floor_v" not in figures:
                raise DatasheetError(f"{runs}: a run at {where} printed no rdy_floor_v")
        highest = max((f["rdy_floor_v"] for f in samples), default=None)
        rows.append([corner, f"{nominal['rdy_floor_v']:.2f}", str(len(samples)),
                     "none run" if highest is None else f"{highest:.2f}"])
    return [f"The table below was generated by `python3 -m poibias.datasheet` from the "
            f"function runs' `post.log` in `{runs}/`.", "",
            *markdown_table(["corner", "RDY floor (V)", "mismatch samples",
                             "highest floor of the samples (V)"], rows)]


# ---- area --------------------------------------------------------------------------------------

# Footprint of one device: its drawn size grown by contacts and spacing (um). A MOS gains a contact
# row each side of the gate and active overlap across the width; a poly resistor its two heads;
# a MIM capacitor its plate enclosure.
GROW = {"mos": (0.6, 1.0), "res": (0.6, 1.6), "cap": (1.2, 1.2)}
KINDS = {"sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rppd": "res", "rhigh": "res",
         "cap_cmim": "cap"}
# drawn cell -> the signoff configuration whose report holds its area
DRAWN = {"poibias_core": "poibias_core", "poibias_mirror": "poibias_mirror",
         "poibias_kick": "poibias_kick", "poibias_pd": "poibias_pd", "poibias_rdy": "poibias_rdy",
         "poibias": "poibias_macro"}


def _length_um(text: str, where: str) -> float:
    try:
        return spice.number(text) * 1e6
    except ValueError:
        raise DatasheetError(f"{where}: size {text!r} is not a number") from None


def device_footprint(path) -> tuple[float, int]:
    """Summed footprint (um2) and count of the kit devices in a subcircuit file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = []
    for line in path.read_text(encoding="utf-8").splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    total, count = 0.0, 0
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens[0].upper().startswith("X"):
            continue
        kind = next((KINDS[t] for t in tokens if t in KINDS), None)
        if kind is None:
            continue
        sizes = dict(t.split("=", 1) for t in tokens if "=" in t)
        where = f"{path}: {tokens[0]}"
        if "w" not in sizes or "l" not in sizes:
            raise DatasheetError(f"{where}: no w or l")
        if "m" in sizes or "nf" in sizes:
            raise DatasheetError(f"{where}: m or nf is not counted")
        grow_w, grow_l = GROW[kind]
        total += ((_length_um(sizes["w"], where) + grow_w)
                  * (_length_um(sizes["l"], where) + grow_l))
        count += 1
    if count == 0:
        raise DatasheetError(f"{path}: no kit device")
    return total, count


def area_table(root=ROOT, build=BUILD) -> list[str]:
    root, build = Path(root), Path(build)
    rows = []
    for cell, config in DRAWN.items():
        report = build / config / "report.json"
        figures = read_report(root / report)
        key = f"{cell}.area_um2"
        if key not in figures:
            raise DatasheetError(f"{report}: no figure {key}")
        drawn = float(figures[key])
        if cell == "poibias":
            rows.append([f"`{cell}`", "", "", f"{drawn:.0f}", "drawn, five blocks and wires"])
            continue
        footprint, count = device_footprint(root / "ip" / f"{cell}.sp")
        rows.append([f"`{cell}`", str(count), f"{footprint:.0f}", f"{drawn:.0f}",
                     f"drawn ({drawn / footprint:.2f} x footprint)"])
    return [f"The table below was generated by `python3 -m poibias.datasheet` from the device "
            f"sizes in `ip/` and the area figure of each block's own signoff run "
            f"(`{build}/CONFIGURATION/report.json`).", "",
            *markdown_table(["block", "devices", "footprint (um2)", "area (um2)", "source"],
                            rows)]


# ---- charge when PD rises ----------------------------------------------------------------------

SETTLE_SPAN = 1.4e-6     # the final value is the mean over this span ...
SETTLE_GAP = 0.1e-6      # ... ending this long before the PD crossing
OFF_SHARE = 0.01         # the charge is counted until the output falls below 1% of final
SPIKE_SHARE = 1.1        # spike width: time above 110% of final


def time_above(t, y, level) -> float:
    """Total time that y spends above level, with linearly interpolated crossings."""
    edges = list(measure.crossings(t, y, level))
    if y[0] > level:
        edges.insert(0, float(t[0]))
    if y[-1] > level:
        edges.append(float(t[-1]))
    return float(sum(b - a for a, b in zip(edges[::2], edges[1::2])))


def pd_rise_charge(w, vnom) -> dict[str, list[float]]:
    """Charge (fC), peak over final, duration (ns), spike width (ns) and final (uA) of each
    output, from the PD rising crossing of vnom/2 to the output's last instant at or above 1% of
    its final value."""
    t, pd = w["time"], w["pd"]
    rises = measure.crossings(t, pd, vnom / 2, "rise")
    falls = measure.crossings(t, pd, vnom / 2, "fall")
    if rises.size != 1 or falls.size != 0:
        raise MeasureError(f"expected one rising PD edge, found {rises.size} rising and "
                           f"{falls.size} falling")
    t0 = float(rises[0])
    out = {"q_fc": [], "peak": [], "dur_ns": [], "spike_ns": [], "final_ua": []}
    for name in measure.OUTPUTS:
        y = w[name]
        final, flat = measure.final_value(t, y, t0 - SETTLE_GAP, SETTLE_SPAN)
        if not flat or final <= 0:
            raise MeasureError(f"{name}: not settled before PD rises ({final * 1e6:.4g} uA)")
        level = OFF_SHARE * final
        tt, yy = measure.stretch(t, y, t0, float(t[-1]))
        above = np.nonzero(yy >= level)[0]
        if above.size == 0 or above[-1] == len(tt) - 1:
            raise MeasureError(f"{name}: does not fall below {OFF_SHARE:.0%} of final by the end "
                               "of the run")
        i = int(above[-1])
        t_off = tt[i] + (level - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i])
        qt, qy = measure.stretch(t, y, t0, t_off)
        out["q_fc"].append(float(np.trapezoid(qy, qt)) * 1e15)
        out["peak"].append(float(qy.max()) / final)
        out["dur_ns"].append((t_off - t0) * 1e9)
        out["spike_ns"].append(time_above(qt, qy, SPIKE_SHARE * final) * 1e9)
        out["final_ua"].append(final * 1e6)
    return out


def run_folder(build, bench, corner) -> Path:
    return Path(build) / f"datasheet.sim.{bench}" / "spec" / bench / corner


def charge_table(root=ROOT, build=BUILD) -> list[str]:
    root, build = Path(root), Path(build)
    vdd = {}
    for corner in _load_toml(root / "signoff" / "poibias.limits.toml").get("corner", []):
        vdd[corner["name"]] = float(corner["vdd"])
    rows = []
    for corner in CORNERS:
        folder = run_folder(build, "pdcharge", corner)
        try:
            wave = read_wave(root / folder / "pdcharge.dat",
                             required=("time", "pd", *measure.OUTPUTS))
            found = pd_rise_charge(wave, vdd[corner])
        except (WaveError, MeasureError, KeyError) as err:
            raise DatasheetError(f"{folder}: {err}") from None
        finals = sorted({f"{value:.2f}" for value in found["final_ua"]}, key=float)
        rows.append([corner, " to ".join(finals[::len(finals) - 1] if len(finals) > 1 else finals),
                     f"{max(found['q_fc']):.0f}", f"{max(found['peak']):.2f}",
                     f"{max(found['spike_ns']):.2f}", f"{max(found['dur_ns']):.1f}"])
    return [f"The table below was generated by `python3 -m poibias.datasheet` from the "
            f"waveforms in `{build}/datasheet.sim.pdcharge/spec/pdcharge/`, written by `signoff "
            f"sim {DATASHEET_CONFIG} pdcharge --corner tt,slow,fast`.", "",
            *markdown_table(["corner", "final (uA)", "charge (fC)", "peak (x final)",
                             "spike width (ns)", "duration (ns)"], rows)]


# ---- datasheet ---------------------------------------------------------------------------------

# ---- model parameters --------------------------------------------------------------------------

# figure printed by the model bench: (column heading, format)
MODEL_COLUMNS = {"iout_nom_ua": ("iout_nom (uA)", ".3f"), "tc1_ppm": ("tc1 (ppm/K)", ".0f"),
                 "tc2_ppm": ("tc2 (ppm/K2)", ".2f"), "line_pct": ("line (%/V)", ".2f"),
                 "line_tc_ppm": ("line_tc (ppm/(V K))", ".0f"),
                 "t_delay_ns": ("t_delay (ns)", ".0f"), "tau_ns": ("tau (ns)", ".0f"),
                 "fit_resid_pct": ("fit residual (%)", ".3f"),
                 "err_pct": ("model against macro (%)", ".3f")}


def model_table(root=ROOT, build=BUILD) -> list[str]:
    """The model bench's fitted card and agreement at each corner of the macro's signoff run."""
    root, build = Path(root), Path(build)
    runs = build / "poibias" / "spec" / "model"
    rows = []
    for corner in CORNERS:
        found = post_figures(root / runs / corner / "command.log")
        missing = [name for name in MODEL_COLUMNS if name not in found]
        if missing:
            raise DatasheetError(f"{runs / corner}: no figure {', '.join(missing)}")
        rows.append([corner] + [format(found[name], fmt)
                                for name, (_, fmt) in MODEL_COLUMNS.items()])
    return [f"The table below was generated by `python3 -m poibias.datasheet` from the `model` "
            f"bench's figures in `{runs}/CORNER/command.log`.", "",
            *markdown_table(["corner", *(head for head, _ in MODEL_COLUMNS.values())], rows)]


# ---- supply current ----------------------------------------------------------------------------

# bias runs at each corner's own temperature and the other end of the range
BIAS_RUNS = {"tt": (("tt", 27), ("tt_temp_-20", -20), ("tt_temp_85", 85)),
             "slow": (("slow_temp_-20", -20), ("slow_temp_85", 85)),
             "fast": (("fast_temp_-20", -20), ("fast_temp_85", 85))}
# model bench figures: each block's settled supply current, and the model's supply card
SPLIT = {"ovh_core_ua": "core", "ovh_rdy_ua": "detector", "ovh_kick_ua": "kick",
         "ovh_pd_ua": "PD buffer"}
CARD = {"i_overhead_ua": ("i_overhead (uA)", ".2f"), "i_pd_na": ("i_pd (nA)", ".2f"),
        "i_off_na": ("i_off (nA)", ".3f"), "rdy_share": ("rdy_share", ".4f"),
        "ivdd_err_pct": ("supply, model against macro (%)", ".3f"),
        "pd_err_pct": ("PD current, model against macro (%)", ".2f"),
        "rdy_err_ns": ("RDY delay, model less macro (ns)", ".1f")}


def supply_table(root=ROOT, build=BUILD) -> list[str]:
    """Supply current less the outputs at every corner and both temperature ends (the bias
    runs), its split by block and the model's supply card at each corner's own point (the model
    bench)."""
    root, build = Path(root), Path(build)
    runs = build / "poibias" / "spec"
    rows, worst = [], None
    for corner, points in BIAS_RUNS.items():
        for folder, temp in points:
            found = post_figures(root / runs / "bias" / folder / "post.log")
            if "ovh_ua" not in found or "iout_ua" not in found:
                raise DatasheetError(f"{runs / 'bias' / folder}: no ovh_ua or iout_ua")
            total = found["ovh_ua"] + 4 * found["iout_ua"]
            rows.append([corner, f"{temp:g}", f"{found['ovh_ua']:.1f}", f"{total:.1f}"])
            if worst is None or found["ovh_ua"] > worst[0]:
                worst = (found["ovh_ua"], total, corner, temp)
    split, card = [], []
    for corner in CORNERS:
        found = post_figures(root / runs / "model" / corner / "command.log")
        missing = [name for name in (*SPLIT, *CARD) if name not in found]
        if missing:
            raise DatasheetError(f"{runs / 'model' / corner}: no figure {', '.join(missing)}")
        split.append([corner] + [f"{found[name]:.2f}" for name in SPLIT]
                     + [f"{sum(found[name] for name in SPLIT):.2f}"])
        card.append([corner] + [format(found[name], fmt) for name, (_, fmt) in CARD.items()])
    return [f"The tables below were generated by `python3 -m poibias.datasheet` from the `bias` "
            f"runs' `post.log` and the `model` bench's `command.log` in `{runs}/`. The worst "
            f"supply current less the outputs is {worst[0]:.1f} uA ({worst[1]:.1f} uA in all) "
            f"at {worst[2]}, {worst[3]:g} C.", "",
            *markdown_table(["corner", "temperature (C)", "supply less outputs (uA)",
                             "supply in all (uA)"], rows), "",
            "Each block's own supply current, settled with PD low at the corner's own point "
            "(the model bench's block run):", "",
            *markdown_table(["corner", *(f"{name} (uA)" for name in SPLIT.values()),
                             "sum (uA)"], split), "",
            "The model's supply card, fitted from the same block run, and its agreement with "
            "the macro:", "",
            *markdown_table(["corner", *(head for head, _ in CARD.values())], card)]


TABLES = {"results": results_table, "timing": timing_table, "floor": floor_table,
          "area": area_table, "charge": charge_table, "model": model_table,
          "supply": supply_table}


def markers(name: str) -> tuple[str, str]:
    return f"<!-- {name} table: generated, begin -->", f"<!-- {name} table: generated, end -->"


def splice(text: str, name: str, lines: list[str]) -> str:
    """Replace what stands between the table's marker lines, which must each appear once."""
    begin, end = markers(name)
    doc = text.split("\n")
    found = [doc.count(begin), doc.count(end)]
    if found != [1, 1]:
        raise DatasheetError(f"the datasheet needs exactly one line {begin!r} and one {end!r}")
    a, b = doc.index(begin), doc.index(end)
    if b < a:
        raise DatasheetError(f"{end!r} stands before {begin!r}")
    return "\n".join(doc[:a + 1] + lines + doc[b:])


def write_tables(names, doc=DOC, root=ROOT, build=BUILD) -> None:
    path = Path(root) / doc
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    text = path.read_text(encoding="utf-8")
    for name in names:
        lines = []
        for line in TABLES[name](root, build):
            if line.startswith("|") or not line:
                lines.append(line)
            else:
                lines += textwrap.wrap(line, WIDTH, break_on_hyphens=False, break_long_words=False)
        text = splice(text, name, lines)
    path.write_text(text, encoding="utf-8")


def print_charge_figures() -> None:
    """signoff post for the charge deck: every output's figures from $SIGNOFF_DIR."""
    folder, vdd = os.environ.get("SIGNOFF_DIR", ""), os.environ.get("SIGNOFF_VDD", "")
    if not folder or not vdd:
        raise DatasheetError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vnom = float(vdd)
    except ValueError:
        raise DatasheetError(f"SIGNOFF_VDD is not a number: {vdd!r}") from None
    wave = read_wave(Path(folder) / "pdcharge.dat", required=("time", "pd", *measure.OUTPUTS))
    found = pd_rise_charge(wave, vnom)
    for k in range(len(measure.OUTPUTS)):
        print(f"final{k}_ua = {found['final_ua'][k]:.6g}")
        print(f"charge{k}_fc = {found['q_fc'][k]:.6g}")
        print(f"peak{k} = {found['peak'][k]:.4g}")
        print(f"duration{k}_ns = {found['dur_ns'][k]:.6g}")
        print(f"spike{k}_ns = {found['spike_ns'][k]:.6g}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m poibias.datasheet")
    parser.add_argument("--only", help=f"tables, with commas between them ({', '.join(TABLES)})")
    parser.add_argument("--figures", choices=["pdcharge"],
                        help="print a datasheet run's figures for signoff, and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.figures:
            print_charge_figures()
            return 0
        names = list(TABLES) if args.only is None else args.only.split(",")
        unknown = [n for n in names if n not in TABLES]
        if unknown:
            parser.error(f"unknown table(s): {', '.join(unknown)}")
        write_tables(names)
    except (DatasheetError, WaveError, MeasureError) as err:
        print(f"poibias.datasheet: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
