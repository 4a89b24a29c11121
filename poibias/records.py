# ================================================================================================
# records.py   figures and tables of the long records
# ================================================================================================
"""The long records outside CI (`make records`).

    python3 -m poibias.records post BENCH                         figures of one run, for signoff
    python3 -m poibias.records temp CSV RUNS... --corners C --points P
    python3 -m poibias.records vdd  CSV RUNS... --corners C --points P
    python3 -m poibias.records ramp CSV RUNS... --corners C --points P
    python3 -m poibias.records pd   CSV RUNS... --corners C --points P
    python3 -m poibias.records mc   CSV BIAS_RUNS WAKE_RUNS --samples N
    python3 -m poibias.records rdy  SHARE_CSV OP_CSV SHARE_RUNS OP_RUNS --samples N --op-samples M

RUNS is one or more folders given to `signoff sim --out`. A run that is missing, did not finish,
is not on the extracted core and mirror (or the drawn macro), or prints a garbled value stops the
table with an error.
"""

from __future__ import annotations

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from poibias import measure, spice
from poibias.measure import OUTPUTS, Issue, MeasureError
from poibias.post import env, line
from poibias.table import TableError, read_figures
from poibias.wave import WaveError, read_wave

# The RDY floor that the function bench's closing ramp gave at every corner and seed
FLOOR = 0.05
RAMP_TAIL = 40e-6        # ramp deck: run length after the ramp
PULSE_AT = 50e-6         # pulse deck: PD rises here ...
PULSE_TAIL = 30e-6       # ... and the run ends this long after the pulse
STOP_TOL = 1e-9

HEADER = ["corner", "process", "vdd_v", "temp_c", *(f"iout{k}_ua" for k in range(4))]
MC_HEADER = ["sample", *(f"iout{k}_ua" for k in range(4)), "rdy_frac", "rdy_us"]
SHARE_HEADER = ["corner", "sample", "f_share", "vop_v"]
OP_HEADER = ["corner", "sample", *(f"iout{k}_ua" for k in range(4)), "rdy_pct"]
RAMP_HEADER = ["corner", "process", "vdd_v", "temp_c", "ramp_s", *HEADER[4:], "started",
               "settle_us", "rdy_rise_us", "rdy_vdd_v", "rdy_frac", "rdy_end", "errors", "run_s"]
PD_HEADER = ["corner", "process", "vdd_v", "temp_c", "width_s", "width_ns", "share_during",
             "share_after", "share_peak", "wake_us", "rdy_fell", "rdy_fall_ns", "rdy_us",
             "rdy_frac", "rdy_end", "errors", "run_s"]

class RecordError(Exception):
    """A run or a figure that a record cannot use."""


def spice_number(text: str) -> float:
    try:
        return spice.number(text)
    except ValueError as err:
        raise RecordError(str(err)) from None


# ---- figures of one run ------------------------------------------------------------------------

def shares(w, finals, index=None, at=None) -> np.ndarray:
    """The least output share of final, min_k io_k / final_k, at samples `index` or instants `at`
    (a final <= 0 gives a share of 0)."""
    out = []
    for name, final in zip(OUTPUTS, finals):
        y = w[name]
        values = y[index] if at is None else np.interp(at, w["time"], y)
        out.append(values / final if final > 0 else np.zeros_like(values))
    return np.min(out, axis=0)


def least_share(w, finals, start, end) -> float:
    """The least output share over [start, end], interpolated values at both ends included."""
    t = w["time"]
    values = [measure.stretch(t, w[name], start, end)[1] for name in OUTPUTS]
    return float(min((v / f).min() if f > 0 else 0.0 for v, f in zip(values, finals)))


def greatest_share(w, finals, start, end) -> float:
    """The greatest output share over [start, end] (finals must be positive)."""
    t = w["time"]
    if min(finals) <= 0:
        raise MeasureError("no positive final value for a share")
    return float(max((measure.stretch(t, w[name], start, end)[1] / f).max()
                     for name, f in zip(OUTPUTS, finals)))


def rdy_margin(w) -> np.ndarray:
    return w["rdy"] - w["vdd"] / 2


def rdy_share(w, finals, start, end) -> float | None:
    """The least output share while RDY is high (above VDD/2, VDD at or above the floor) in
    [start, end], rising crossings included; None when RDY is never high there."""
    t, vdd = w["time"], w["vdd"]
    margin = rdy_margin(w)
    index = np.nonzero((margin > 0) & (vdd >= FLOOR) & (t >= start) & (t <= end))[0]
    rises = measure.crossings(t, margin, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= end) & (np.interp(rises, t, vdd) >= FLOOR)]
    found = [shares(w, finals, index=index)] if index.size else []
    if rises.size:
        found.append(shares(w, finals, at=rises))
    return float(np.concatenate(found).min()) if found else None


def check_stop(w, stop) -> None:
    end = float(w["time"][-1])
    if end < stop - STOP_TOL:
        raise MeasureError(f"the run ends at {end * 1e6:.4f} us, short of {stop * 1e6:.4f} us")


def finals_checked(w, issues) -> list[float]:
    """Finals over the last 5 us; an issue for any output not flat there or outside 9 to 45 uA."""
    finals, flat = measure.run_finals(w)
    issues.extend(flat)
    outside = [f"{n} {f * 1e6:.3f} uA" for n, f in zip(OUTPUTS, finals)
               if not measure.IOUT_MIN <= f <= measure.IOUT_MAX]
    if outside:
        issues.append(Issue(float(w["time"][-1]),
                            f"final outside 9 to 45 uA: {', '.join(outside)}"))
    return finals


def ramp_figures(w, vnom, ramp) -> tuple[dict, list[Issue]]:
    """ramp: VDD from 0 V to vnom over `ramp` with PD low, then 40 us.
    - iout_ua: finals over the last 5 us; started = 1 when each is flat and within 9 to 45 uA.
    - settle_us: from the ramp's end to the last instant any output is outside 2% of final.
    - rdy_rise_us, rdy_vdd_v: time from the ramp's start, and VDD, at RDY's last rise through
      VDD/2; RDY never rising counts the run's length and an error.
    - rdy_frac: the least output share while RDY is high; RDY never high gives 0 and an error.
    - rdy_end = 1 when RDY is high at the end; errors counts every issue."""
    check_stop(w, ramp + RAMP_TAIL)
    t, vdd = w["time"], w["vdd"]
    issues: list[Issue] = []
    finals = finals_checked(w, issues)
    started = not issues
    if not started:
        issues.append(Issue(ramp, "the loop did not start"))
    settle = max(measure.settle_time(t, w[n], ramp, f) for n, f in zip(OUTPUTS, finals))

    margin = rdy_margin(w)
    rises = measure.crossings(t, margin, 0.0, "rise")
    rises = rises[np.interp(rises, t, vdd) >= FLOOR]
    if rises.size:
        rise = float(rises[-1])
    else:
        rise = float(t[-1])
        issues.append(Issue(0.0, "RDY never rises"))
    frac = rdy_share(w, finals, float(t[0]), float(t[-1]))
    if frac is None:
        frac = 0.0
        issues.append(Issue(0.0, "RDY never high"))
    elif frac < measure.RDY_EARLY:
        issues.append(Issue(0.0, f"RDY high with an output at {frac:.3f} of its final value"))
    end_high = bool(margin[-1] > 0)
    if not end_high:
        issues.append(Issue(float(t[-1]), "RDY low at the end"))
    return {"iout_ua": [f * 1e6 for f in finals],
            "started": int(started),
            "settle_us": settle * 1e6,
            "rdy_rise_us": rise * 1e6,
            "rdy_vdd_v": float(np.interp(rise, t, vdd)),
            "rdy_frac": frac,
            "rdy_end": int(end_high),
            "errors": len(issues)}, issues


def pulse_figures(w, vnom, width) -> tuple[dict, list[Issue]]:
    """pulse: one PD pulse from a settled PD-low state, then 30 us. Shares are of the finals over
    the last 5 us, and times are taken from the PD crossings of vnom/2.
    - width_ns: the pulse as it reached the PD pin.
    - share_during, share_after: the least output share from PD rising to PD falling, and from PD
      falling to the end; share_peak: the greatest from PD rising to the end.
    - wake_us: from PD falling to the last instant any output is outside 2% of final.
    - rdy_fell = 1 when RDY goes low after PD rises; then rdy_fall_ns (PD rising to RDY falling)
      and rdy_us (PD falling to RDY's last rise, the run's rest and an error when RDY stays low).
    - rdy_frac: the least output share while RDY is high from PD rising to the end (1 when RDY is
      never high there, as RDY low at the end is its own error); rdy_end = 1 when RDY is high at
      the end. An issue for the outputs not settled before the pulse, or not settled at the end."""
    check_stop(w, PULSE_AT + width + PULSE_TAIL)
    t, level = w["time"], vnom / 2
    rises = measure.crossings(t, w["pd"], level, "rise")
    falls = measure.crossings(t, w["pd"], level, "fall")
    if rises.size != 1 or falls.size != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"pulse: PD must rise once and then fall once through {level:.4g} V "
                           f"(rises {rises.size}, falls {falls.size})")
    on, off = float(rises[0]), float(falls[0])
    end = float(t[-1])
    issues: list[Issue] = []
    before = [measure.final_value(t, w[n], on) for n in OUTPUTS]
    if not all(ok for _, ok in before):
        issues.append(Issue(on, "outputs not settled within 0.2% before the pulse"))
    finals = finals_checked(w, issues)
    wake = max(measure.settle_time(t, w[n], off, f) for n, f in zip(OUTPUTS, finals))

    margin = rdy_margin(w)
    drops = measure.crossings(t, margin, 0.0, "fall")
    drops = drops[drops >= on]
    found = {"width_ns": (off - on) * 1e9,
             "share_during": least_share(w, finals, on, off),
             "share_after": least_share(w, finals, off, end),
             "share_peak": greatest_share(w, finals, on, end),
             "wake_us": wake * 1e6,
             "rdy_fell": int(drops.size > 0)}
    end_high = bool(margin[-1] > 0)
    if drops.size:
        found["rdy_fall_ns"] = float(drops[0] - on) * 1e9
        back = measure.crossings(t, margin, 0.0, "rise")
        back = back[back > drops[0]]
        found["rdy_us"] = (float(back[-1]) if back.size and end_high else end) * 1e6 - off * 1e6
    frac = rdy_share(w, finals, on, end)
    if frac is not None and frac < measure.RDY_EARLY:
        issues.append(Issue(on, f"RDY high with an output at {frac:.3f} of its final value"))
    if not end_high:
        issues.append(Issue(end, "RDY low at the end"))
    found.update(rdy_frac=1.0 if frac is None else frac, rdy_end=int(end_high),
                 errors=len(issues))
    return found, issues


def wake_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """wake: the function bench's figures on one wake (measure.function_figures, RDY judged above
    the floor), and each output's final over the last 5 us."""
    found, issues = measure.function_figures(w, vnom, FLOOR)
    finals, _ = measure.run_finals(w)
    return {"iout_ua": [f * 1e6 for f in finals],
            "wake_us": found["wake_us"],
            "rdy_us": found["rdy_us"],
            "rdy_frac": found["rdy_frac"],
            "errors": found["errors"]}, issues


# ---- post: one run, for signoff ----------------------------------------------------------------

POST_COLUMNS = ("time", "vdd", "pd", "rdy", *OUTPUTS)
POSTS = {"ramp": ("RAMP", POST_COLUMNS),
         "pulse": ("WIDTH", POST_COLUMNS),
         "wake": (None, (*POST_COLUMNS, "ivdd")),
         "fshare": (None, ("v-sweep", "rdy", "io0", "ig", "fo", "lo", "hb"))}
VOP_MIN = 0.1            # fshare: an operating point below 0.1 V is the zero-current point
INTEGER = {"errors", "started", "rdy_fell", "rdy_end"}
DIGITS4 = {"rdy_frac", "share_during", "share_after", "share_peak"}


def fshare_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """fshare: NBG swept up from 0 V in a forced copy, PB left to the core. The copy's own operating
    point, vop_v, is where ig, the current that the forcing source carries, last leaves the sign
    opposite to its sign at the sweep's end. f_share is measure.trip_share (comparator
    F) over the sweep cut at vop_v, with IOUT0 there as the reference. MeasureError: no change of
    sign, or one below 0.1 V (the zero-current point), and every error of trip_share, F not
    tripping below the operating point among them."""
    v, ig = w["v-sweep"], w["ig"]
    end = np.sign(ig[-1])
    if end == 0:
        raise MeasureError("F sweep: ig is zero at the sweep's end")
    other = np.nonzero(np.sign(ig) == -end)[0]
    if not other.size or other[-1] + 1 >= len(v):
        raise MeasureError("F sweep: ig never changes sign: no operating point in the sweep")
    j = int(other[-1])
    f = ig[j] / (ig[j] - ig[j + 1])
    vop = float(v[j] + f * (v[j + 1] - v[j]))
    if vop < VOP_MIN:
        raise MeasureError(f"F sweep: the operating point is at {vop:.4g} V, the zero-current "
                           f"point")
    cut = {}
    for name in ("v-sweep", "rdy", "io0", "fo", "lo", "hb"):
        x = w[name]
        cut[name] = np.append(x[:j + 1], x[j] + f * (x[j + 1] - x[j]))
    cut["io0ref"] = np.full(j + 2, cut["io0"][-1])
    return {"f_share": measure.trip_share(cut, vnom, "fo", rising=True, sweep="F sweep"),
            "vop_v": vop}, []


def post_lines(bench: str) -> tuple[list[str], list[Issue]]:
    parameter, columns = POSTS[bench]
    folder = Path(env("SIGNOFF_DIR"))
    w = read_wave(folder / f"{bench}.dat", required=columns)
    try:
        vnom = spice_number(env("SIGNOFF_VDD"))
        value = spice_number(env(f"SIGNOFF_{parameter}")) if parameter else None
    except RecordError as err:
        raise MeasureError(str(err)) from None
    if bench == "fshare":
        found, issues = fshare_figures(w, vnom)
    elif bench == "ramp":
        found, issues = ramp_figures(w, vnom, value)
    elif bench == "pulse":
        found, issues = pulse_figures(w, vnom, value)
    else:
        found, issues = wake_figures(w, vnom)
    lines = [line(name, v, INTEGER, DIGITS4) for name, values in found.items()
             for v in (values if isinstance(values, list) else [values])]
    return lines, issues


def post(bench: str) -> int:
    try:
        lines, issues = post_lines(bench)
    except (WaveError, MeasureError) as err:
        print(f"poibias.records {bench}: error: {err}", file=sys.stderr)
        return 1
    for issue in issues:
        print(f"poibias.records {bench}: error: {issue}", file=sys.stderr)
    print("\n".join(lines))
    return 0


# ---- runs: what signoff left in its output folder ----------------------------------------------

@dataclass
class Run:
    folder: Path
    corner: str
    process: str
    vdd: float
    temp: float
    seed: int | None
    mismatch: bool
    params: dict[str, str] = field(default_factory=dict)
    figures: dict[str, list[float]] = field(default_factory=dict)
    messages: list[str] = field(default_factory=list)
    seconds: float = 0.0

    @property
    def name(self) -> str:
        return str(self.folder)

    def values(self, figure: str, count: int = 1) -> list[float]:
        got = self.figures.get(figure, [])
        if len(got) != count:
            said = f" ({'; '.join(self.messages)})" if self.messages else ""
            raise RecordError(f"{self.name}: {len(got)} value(s) of {figure}, need {count}{said}")
        return got

    def value(self, figure: str) -> float:
        return self.values(figure)[0]


def parse_figures(text: str, source: str) -> tuple[dict[str, list[float]], list[str]]:
    try:
        return read_figures(text, source)
    except TableError as err:
        raise RecordError(str(err)) from None


def read_run(folder: Path) -> Run:
    """One run folder: its corner from the folder's name, process, VDD, temperature, seed and
    parameters from the deck that ran, its figures from the post log. The core and the mirror
    must be the extracted netlists."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise RecordError(f"{folder}: no run.sp: not a run")
    process = vdd = temp = seed = None
    mismatch = False
    params: dict[str, str] = {}
    for line in deck.read_text(errors="replace").splitlines():
        if line.startswith(".include cells.spice"):
            break
        if match := re.match(r"\.lib \S*cornerMOSlv\.lib mos_(\w+)", line):
            process = match.group(1).removesuffix("_mismatch")
            mismatch = match.group(1).endswith("_mismatch")
        elif match := re.match(r"\.temp\s+(\S+)", line):
            temp = spice_number(match.group(1))
        elif match := re.match(r"\.option .*\bseed=(\d+)", line):
            seed = int(match.group(1))
        elif match := re.match(r"\.param (\w+)=(\S+)$", line):
            params[match.group(1).lower()] = match.group(2)
    if process is None or temp is None or "vdd" not in params:
        raise RecordError(f"{deck}: no process, temperature or VDD in the deck's header")
    vdd = spice_number(params.pop("vdd"))

    cells = folder / "cells.spice"
    text = cells.read_text(errors="replace") if cells.is_file() else ""
    if "* poibias, extracted" not in text:
        for cell in ("poibias_core", "poibias_mirror"):
            if f"* {cell}, extracted" not in text:
                raise RecordError(f"{folder}: {cell} is not the extracted netlist in cells.spice")

    log = folder / "post.log"
    if not log.is_file():
        raise RecordError(f"{folder}: no post.log: the run did not finish")
    figures, messages = parse_figures(log.read_text(errors="replace"), str(log))
    start = folder / "run.log.cmd"
    finish = folder / "run.log"
    seconds = (finish.stat().st_mtime - start.stat().st_mtime
               if start.is_file() and finish.is_file() else math.nan)
    return Run(folder, folder.name.split("_")[0], process, vdd, temp, seed if mismatch else None,
               mismatch, params, figures, messages, seconds)


def read_runs(outs, bench: str) -> list[Run]:
    runs = []
    for out in [outs] if isinstance(outs, (str, Path)) else outs:
        folder = Path(out) / "spec" / bench
        if not folder.is_dir():
            raise RecordError(f"{folder}: no runs of bench {bench}")
        runs += [read_run(f) for f in sorted(folder.iterdir()) if f.is_dir()]
    return runs


def same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-12)


def pick(runs: list[Run], corners: list[str], points: list[float], where) -> list[Run]:
    """Exactly one run without mismatch for each corner and point, in that order; `where(run)` is
    the run's point. Runs at other corners or points are left out."""
    out, missing = [], []
    for corner in corners:
        for point in points:
            found = [r for r in runs if r.corner == corner and not r.mismatch
                     and same(where(r), point)]
            if len(found) > 1:
                raise RecordError(f"{len(found)} runs at {corner}, {point:g}: "
                                  f"{', '.join(r.name for r in found)}")
            if found:
                out.append(found[0])
            else:
                missing.append(f"{corner} at {point:g}")
    if missing:
        raise RecordError(f"missing run(s): {', '.join(missing)}")
    return out


def parameter(name: str):
    def where(run: Run) -> float:
        if name not in run.params:
            raise RecordError(f"{run.name}: no parameter {name} in the deck")
        return spice_number(run.params[name])
    return where


# ---- tables ------------------------------------------------------------------------------------

def number(value: float, digits: int = 6) -> str:
    return f"{value:.{digits}g}"


def point_row(run: Run) -> list[str]:
    return [run.corner, run.process, number(run.vdd), number(run.temp)]


def bias_rows(runs: list[Run]) -> list[list[str]]:
    rows = []
    for run in runs:
        if run.value("settled") != 1:
            raise RecordError(f"{run.name}: outputs not settled at the end of the bias run")
        rows.append(point_row(run) + [number(v) for v in run.values("iout_ua", 4)])
    return rows


def ramp_rows(runs: list[Run]) -> list[list[str]]:
    names = ["started", "settle_us", "rdy_rise_us", "rdy_vdd_v", "rdy_frac", "rdy_end", "errors"]
    return [point_row(run) + [number(parameter("ramp")(run))]
            + [number(v) for v in run.values("iout_ua", 4)]
            + [number(run.value(n)) for n in names] + [f"{run.seconds:.0f}"] for run in runs]


def pd_rows(runs: list[Run]) -> list[list[str]]:
    rows = []
    for run in runs:
        fell = run.value("rdy_fell")
        row = point_row(run) + [number(parameter("width")(run))]
        for name in ("width_ns", "share_during", "share_after", "share_peak", "wake_us",
                     "rdy_fell"):
            row.append(number(run.value(name)))
        # RDY that never fell has no fall or rise time: the cells stay blank
        for name in ("rdy_fall_ns", "rdy_us"):
            row.append(number(run.value(name)) if fell else "")
            if not fell and name in run.figures:
                raise RecordError(f"{run.name}: {name} printed though RDY did not fall")
        for name in ("rdy_frac", "rdy_end", "errors"):
            row.append(number(run.value(name)))
        rows.append(row + [f"{run.seconds:.0f}"])
    return rows


def mc_rows(bias: list[Run], wake: list[Run], samples: int) -> tuple[list[list[str]], list[str]]:
    """One row per seed 1..samples; a figure that a run did not make is a blank cell and a line
    in the returned list of gaps. Garbled runs raise."""
    def by_seed(runs, bench):
        found: dict[int, Run] = {}
        for run in runs:
            if run.mismatch:
                if run.corner != "tt" or run.seed in found:
                    raise RecordError(f"{run.name}: {bench} sample at {run.corner}, seed "
                                      f"{run.seed}: not one typical run per seed")
                found[run.seed] = run
        return found

    bias_seeds, wake_seeds = by_seed(bias, "bias"), by_seed(wake, "wake")
    rows, gaps = [], []
    for seed in range(1, samples + 1):
        row = [str(seed)]
        run = bias_seeds.get(seed)
        try:
            if run is None:
                raise RecordError(f"bias: no run of seed {seed}")
            if run.value("settled") != 1:
                raise RecordError(f"{run.name}: outputs not settled at the end of the bias run")
            row += [number(v) for v in run.values("iout_ua", 4)]
        except RecordError as err:
            row += [""] * 4
            gaps.append(str(err))
        run = wake_seeds.get(seed)
        for name in ("rdy_frac", "rdy_us"):
            try:
                if run is None:
                    raise RecordError(f"wake: no run of seed {seed}")
                row.append(number(run.value(name)))
            except RecordError as err:
                row.append("")
                gaps.append(str(err))
        rows.append(row)
    extra = sorted((set(bias_seeds) | set(wake_seeds)) - set(range(1, samples + 1)))
    if extra:
        raise RecordError(f"samples beyond {samples}: seeds {extra}")
    return rows, gaps


def write_csv(path, header, rows) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as f:
        out = csv.writer(f, lineterminator="\n")
        out.writerow(header)
        out.writerows(rows)


def column(rows, header, name) -> np.ndarray:
    k = header.index(name)
    return np.array([float(r[k]) for r in rows if r[k] != ""])


def mc_summary(rows, bias: list[Run], wake: list[Run]) -> list[str]:
    """Mean, sigma and worst of each column, and how far the wake bench's outputs of a seed lie
    from the bias bench's (both must draw the same mismatch for a seed)."""
    lines = [f"{'figure':<10} {'count':>5} {'mean':>10} {'sigma':>10} {'worst':>10}"]
    for name in MC_HEADER[1:]:
        v = column(rows, MC_HEADER, name)
        if not v.size:
            lines.append(f"{name:<10} {0:>5}")
            continue
        worst = v.max() if name == "rdy_us" else v.min() if name == "rdy_frac" else \
            v[np.argmax(np.abs(v - v.mean()))]
        lines.append(f"{name:<10} {v.size:>5} {v.mean():>10.5g} {v.std(ddof=1):>10.4g} "
                     f"{worst:>10.5g}")
    wakes = {r.seed: r for r in wake if r.mismatch}
    apart = []
    for run in bias:
        other = wakes.get(run.seed)
        if run.mismatch and other and len(other.figures.get("iout_ua", [])) == 4 \
                and len(run.figures.get("iout_ua", [])) == 4:
            a, b = np.array(run.figures["iout_ua"]), np.array(other.figures["iout_ua"])
            apart.append(float(np.max(np.abs(b / a - 1))))
    if apart:
        lines.append(f"bias and wake outputs of one seed differ by at most "
                     f"{100 * max(apart):.3g} %")
    return lines


def sample_rows(runs: list[Run], samples: int, row) -> tuple[list[list[str]], list[str]]:
    """One row per corner and seed 1..samples, corners in the order met; `row(run)` gives the
    figures. A run or figure that is missing is a row of blank cells and a line in the returned list
    of gaps. Two runs of one seed, or seeds beyond `samples`, raise."""
    found: dict[str, dict[int, Run]] = {}
    for run in runs:
        if run.mismatch:
            seeds = found.setdefault(run.corner, {})
            if run.seed in seeds or not 1 <= run.seed <= samples:
                raise RecordError(f"{run.name}: seed {run.seed} at {run.corner}: not one run "
                                  f"per seed 1 to {samples}")
            seeds[run.seed] = run
    rows, gaps = [], []
    for corner, seeds in found.items():
        for seed in range(1, samples + 1):
            try:
                if seed not in seeds:
                    raise RecordError(f"no run of seed {seed} at {corner}")
                rows.append([corner, str(seed), *row(seeds[seed])])
            except RecordError as err:
                rows.append([corner, str(seed)])
                gaps.append(str(err))
    return rows, gaps


def rdy_summary(share_rows, op_rows) -> list[str]:
    """F's trip share at each corner (mean, sigma, least, greatest, and the greatest's distance to
    1 in sigmas), and RDY at the operating point: samples, how many held RDY under half of VDD."""
    lines = [f"{'F trip share':<12} {'count':>5} {'mean':>8} {'sigma':>8} {'least':>8} "
             f"{'greatest':>8} {'(1-mean)/sigma':>15}"]
    for corner in dict.fromkeys(r[0] for r in share_rows):
        v = np.array([float(r[2]) for r in share_rows if r[0] == corner and len(r) > 2])
        if v.size < 2:
            lines.append(f"{corner:<12} {v.size:>5}")
            continue
        sd = v.std(ddof=1)
        lines.append(f"{corner:<12} {v.size:>5} {v.mean():>8.4f} {sd:>8.4f} {v.min():>8.4f} "
                     f"{v.max():>8.4f} {(1 - v.mean()) / sd:>15.2f}")
    for corner in dict.fromkeys(r[0] for r in op_rows):
        got = [r for r in op_rows if r[0] == corner and len(r) > 2]
        low = [r[1] for r in got if float(r[-1]) < 50]
        least = min(float(x) for r in got for x in r[2:6]) if got else math.nan
        lines.append(f"RDY at the operating point, {corner}: {len(got)} samples, RDY under half "
                     f"of VDD in {len(low)}{' (seeds ' + ', '.join(low) + ')' if low else ''}; "
                     f"least output {least:.4g} uA")
    return lines


def rdy_record(args) -> int:
    shares = read_runs(args.share_runs, "fshare")
    op = read_runs(args.op_runs, "rdy_op")
    share_rows, share_gaps = sample_rows(
        shares, args.samples, lambda r: [number(r.value("f_share")), number(r.value("vop_v"))])
    op_rows, op_gaps = sample_rows(
        op, args.op_samples,
        lambda r: [number(v) for v in r.values("iout_ua", 4)] + [number(r.value("rdy_pct"))])
    write_csv(args.share_csv, SHARE_HEADER, share_rows)
    write_csv(args.op_csv, OP_HEADER, op_rows)
    print("\n".join(rdy_summary(share_rows, op_rows)))
    print(f"{len(share_rows)} trip shares: {args.share_csv}; {len(op_rows)} operating points: "
          f"{args.op_csv}")
    for gap in share_gaps + op_gaps:
        print(f"poibias.records rdy: error: blank row: {gap}", file=sys.stderr)
    return 1 if share_gaps or op_gaps else 0


# ---- command line ------------------------------------------------------------------------------

def points(text: str) -> list[float]:
    return [spice_number(p) for p in text.split(",") if p.strip()]


def table(record: str, args) -> int:
    corners = [c for c in args.corners.split(",") if c]
    wanted = points(args.points)
    if record in ("temp", "vdd"):
        runs = read_runs(args.runs, "bias")
        where = (lambda r: r.temp) if record == "temp" else (lambda r: r.vdd)
        header, rows = HEADER, bias_rows(pick(runs, corners, wanted, where))
    elif record == "ramp":
        header, rows = RAMP_HEADER, ramp_rows(pick(read_runs(args.runs, "ramp"), corners,
                                                   wanted, parameter("ramp")))
    else:
        header, rows = PD_HEADER, pd_rows(pick(read_runs(args.runs, "pulse"), corners, wanted,
                                               parameter("width")))
    write_csv(args.csv, header, rows)
    widths = [max(len(h), *(len(r[k]) for r in rows)) for k, h in enumerate(header)]
    for row in [header, *rows]:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))
    print(f"{len(rows)} runs: {args.csv}")
    return 0


def monte_carlo(args) -> int:
    bias, wake = read_runs(args.bias_runs, "bias"), read_runs(args.wake_runs, "wake")
    rows, gaps = mc_rows(bias, wake, args.samples)
    write_csv(args.csv, MC_HEADER, rows)
    print("\n".join(mc_summary(rows, bias, wake)))
    print(f"{len(rows)} samples: {args.csv}")
    for gap in gaps:
        print(f"poibias.records mc: error: blank cell: {gap}", file=sys.stderr)
    return 1 if gaps else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m poibias.records")
    sub = parser.add_subparsers(dest="record", required=True)
    one = sub.add_parser("post")
    one.add_argument("bench", choices=sorted(POSTS))
    for record in ("temp", "vdd", "ramp", "pd"):
        sweep = sub.add_parser(record)
        sweep.add_argument("csv")
        sweep.add_argument("runs", nargs="+")
        sweep.add_argument("--corners", required=True)
        sweep.add_argument("--points", required=True)
    mc = sub.add_parser("mc")
    mc.add_argument("csv")
    mc.add_argument("bias_runs")
    mc.add_argument("wake_runs")
    mc.add_argument("--samples", type=int, required=True)
    rdy = sub.add_parser("rdy")
    rdy.add_argument("share_csv")
    rdy.add_argument("op_csv")
    rdy.add_argument("share_runs")
    rdy.add_argument("op_runs")
    rdy.add_argument("--samples", type=int, required=True)
    rdy.add_argument("--op-samples", type=int, required=True)
    args = parser.parse_args(argv)

    if args.record == "post":
        return post(args.bench)
    try:
        if args.record == "rdy":
            return rdy_record(args)
        return monte_carlo(args) if args.record == "mc" else table(args.record, args)
    except RecordError as err:
        print(f"poibias.records {args.record}: error: {err}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
