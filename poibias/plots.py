# ================================================================================================
# plots.py   datasheet plots from records and wake runs
# ================================================================================================
"""Plots of docs/datasheet.md: `python3 -m poibias.plots [NAME ...]`, from the repository root.

A missing, empty or garbled input stops the run with a message and exit status 1; a plot is never
drawn from part of its data.
"""

from __future__ import annotations

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from poibias import measure  # noqa: E402
from poibias.measure import MeasureError  # noqa: E402
from poibias.table import TableError, read_csv  # noqa: E402
from poibias.wave import WaveError, read_wave  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("docs/plots")
RECORDS = Path("build/records")
WAKE_RUNS = Path("build/signoff/datasheet.sim.wake/spec/wake")
EXAMPLE = Path("build/model/example/example.dat")
EXAMPLE_PD_RISE = 30e-6    # the example's first wake ends where PD rises again
OUTPUTS = ("iout0_ua", "iout1_ua", "iout2_ua", "iout3_ua")
SWEEP_COLUMNS = ["corner", "process", "vdd_v", "temp_c", *OUTPUTS]
MC_COLUMNS = ["sample", *OUTPUTS, "rdy_frac", "rdy_us"]
TEXT_COLUMNS = {"corner", "process"}
VNOM = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
SIZE = (6.0, 3.4)
DPI = 100
SETTLED_SPAN = 2e-6      # a wake's final value: mean over the run's last 2 us


class PlotError(Exception):
    """An input that cannot give its plot."""


# ---- records -----------------------------------------------------------------------------------

def read_records(path, columns) -> list[dict]:
    """Rows of a records CSV with exactly `columns` as header; numbers as floats. A missing or
    empty file, another header, a short row or a value that is not a finite number raises
    PlotError."""
    try:
        rows = read_csv(path, columns, text=TEXT_COLUMNS)
    except TableError as err:
        raise PlotError(str(err)) from None
    if not rows:
        raise PlotError(f"{path}: no rows")
    return rows


def sweep_curves(rows, x, fixed) -> dict[tuple, tuple[np.ndarray, np.ndarray, np.ndarray]]:
    """{(corner, fixed value): (x, least output, greatest output)}, sorted along x. Two rows at the
    same point raise PlotError."""
    groups = defaultdict(list)
    for row in rows:
        groups[(row["corner"], row[fixed])].append(row)
    curves = {}
    for key, members in groups.items():
        members.sort(key=lambda r: r[x])
        xs = np.array([r[x] for r in members])
        if np.any(np.diff(xs) == 0):
            raise PlotError(f"{key[0]} at {fixed} {key[1]:g}: two rows at one {x}")
        outs = np.array([[r[o] for o in OUTPUTS] for r in members])
        curves[key] = (xs, outs.min(axis=1), outs.max(axis=1))
    return curves


def _corner_order(key):
    corner = key[0]
    order = list(VNOM)
    return (order.index(corner) if corner in order else len(order), corner, key[1])


def _save(fig, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    return path


def plot_sweep(rows, x, fixed, xlabel, fixed_unit, path) -> Path:
    curves = sweep_curves(rows, x, fixed)
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    for key in sorted(curves, key=_corner_order):
        xs, low, high = curves[key]
        colour = COLOURS.get(key[0])
        ax.plot(xs, (low + high) / 2, marker=".", color=colour,
                label=f"{key[0]}, {key[1]:g} {fixed_unit}")
        ax.fill_between(xs, low, high, color=colour, alpha=0.25, linewidth=0)
    ax.set_xlabel(xlabel)
    ax.set_ylabel("output current (uA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8)
    return _save(fig, path)


def plot_mc(rows, path) -> Path:
    fig, (left, right) = plt.subplots(1, 2, figsize=SIZE, layout="constrained")
    outputs = np.array([[r[o] for o in OUTPUTS] for r in rows])
    left.hist([outputs[:, k] for k in range(len(OUTPUTS))], bins=12, stacked=True,
              label=[f"IOUT{k}" for k in range(len(OUTPUTS))])
    left.set_xlabel("output current (uA)")
    left.set_ylabel("count")
    left.legend(fontsize=7)
    right.hist([r["rdy_frac"] for r in rows], bins=12, color="tab:purple")
    right.set_xlabel("least output share with RDY high")
    right.set_ylabel("samples")
    fig.suptitle(f"{len(rows)} samples", fontsize=9)
    return _save(fig, path)


# ---- wake --------------------------------------------------------------------------------------

def wake_figures(w, vnom) -> dict[str, float]:
    """Wake time (to every output within 2% of final) and RDY time, from the PD falling crossing,
    with finals from the run's last 2 us."""
    t = w["time"]
    falls = measure.crossings(t, w["pd"], vnom / 2, "fall")
    if falls.size != 1 or measure.crossings(t, w["pd"], vnom / 2, "rise").size:
        raise MeasureError("expected exactly one PD edge, a falling one")
    t0, end = float(falls[0]), float(t[-1])
    finals = []
    for name in measure.OUTPUTS:
        final, flat = measure.final_value(t, w[name], end, SETTLED_SPAN)
        if not flat:
            raise MeasureError(f"{name} is not settled over the run's last 2 us")
        finals.append(final)
    outputs = [w[name] for name in measure.OUTPUTS]
    wake = measure.wake_time(t, w["pd"], outputs, t0, end, finals, vnom)
    rdy, low_at_end = measure.rdy_time(t, w["pd"], w["rdy"], t0, end, vnom)
    if low_at_end:
        raise MeasureError("RDY is still low at the end of the run")
    return {"t0": t0, "wake_us": wake * 1e6, "rdy_us": rdy * 1e6}


def _finish_wake(fig, top, bottom, path) -> Path:
    bottom.set_ylabel("V")
    bottom.set_xlabel("time from PD falling (us)")
    bottom.legend(fontsize=7, loc="center right")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    return _save(fig, path)


def plot_wake(w, vnom, corner, path) -> Path:
    found = wake_figures(w, vnom)
    us = (w["time"] - found["t0"]) * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained",
                                      height_ratios=(2, 1))
    for k, name in enumerate(measure.OUTPUTS):
        top.plot(us, w[name] * 1e6, linewidth=1, label=f"IOUT{k}")
    top.axvline(found["wake_us"], color="grey", linestyle="--", linewidth=1)
    top.set_ylabel("output (uA)")
    top.set_title(f"{corner}: wake {found['wake_us']:.2f} us, RDY {found['rdy_us']:.2f} us",
                  fontsize=9)
    top.legend(fontsize=7, ncol=4)
    bottom.plot(us, w["pd"], color="black", linewidth=1, label="PD")
    bottom.plot(us, w["rdy"], color="tab:purple", linewidth=1, label="RDY")
    bottom.axvline(found["rdy_us"], color="tab:purple", linestyle="--", linewidth=1)
    return _finish_wake(fig, top, bottom, path)


def plot_model_wake(model, transistors, vnom, path) -> Path:
    """The model's first wake in the example deck over the transistors' wake at the same corner."""
    runs = {"transistors": transistors, "model": model}
    found = {label: wake_figures(w, vnom) for label, w in runs.items()}
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained",
                                      height_ratios=(2, 1))
    styles = {"transistors": dict(color="tab:blue"), "model": dict(color="tab:orange",
                                                                   linestyle="--")}
    for label, w in runs.items():
        us = (w["time"] - found[label]["t0"]) * 1e6
        keep = us <= 6.0
        top.plot(us[keep], w["io0"][keep] * 1e6, linewidth=1, label=label, **styles[label])
        bottom.plot(us[keep], w["rdy"][keep], linewidth=1, label=f"RDY, {label}", **styles[label])
    title = ", ".join(f"{label}: wake {f['wake_us']:.2f} us, RDY {f['rdy_us']:.2f} us"
                      for label, f in found.items())
    top.set_title(f"tt: {title}", fontsize=8)
    top.set_ylabel("IOUT0 (uA)")
    top.legend(fontsize=7)
    return _finish_wake(fig, top, bottom, path)


# ---- plots -------------------------------------------------------------------------------------

def make_temp(root, out):
    rows = read_records(root / RECORDS / "temp.csv", SWEEP_COLUMNS)
    return plot_sweep(rows, "temp_c", "vdd_v", "temperature (C)", "V", out / "iout_temp.png")


def make_vdd(root, out):
    rows = read_records(root / RECORDS / "vdd.csv", SWEEP_COLUMNS)
    return plot_sweep(rows, "vdd_v", "temp_c", "VDD (V)", "C", out / "iout_vdd.png")


def make_mc(root, out):
    return plot_mc(read_records(root / RECORDS / "mc.csv", MC_COLUMNS), out / "mc.png")


def make_wake(root, out, corner):
    path = root / WAKE_RUNS / corner / "wake.dat"
    wave = read_wave(path, required=("time", "pd", "rdy", *measure.OUTPUTS))
    try:
        return plot_wake(wave, VNOM[corner], corner, out / f"wake_{corner}.png")
    except MeasureError as err:
        raise PlotError(f"{path}: {err}") from None


def make_model_wake(root, out):
    columns = ("time", "pd", "rdy", *measure.OUTPUTS)
    path = root / EXAMPLE
    model = read_wave(path, required=columns)
    first = model["time"] < EXAMPLE_PD_RISE - 1e-6
    model = {name: values[first] for name, values in model.items()}
    transistors = read_wave(root / WAKE_RUNS / "tt" / "wake.dat", required=columns)
    try:
        return plot_model_wake(model, transistors, VNOM["tt"], out / "model_wake.png")
    except MeasureError as err:
        raise PlotError(f"{path}: {err}") from None


# ---- trim code ---------------------------------------------------------------------------------

CODE_RUNS = Path("build/signoff/datasheet.sim.codes/spec/codes")
CODE_TEMPS = (-20.0, 27.0, 85.0)


def read_codes(path) -> tuple[np.ndarray, np.ndarray]:
    """codes.csv of one sweep run: the codes and the four outputs' mean, in uA."""
    rows = read_records(path, ["code", *OUTPUTS])
    if [r["code"] for r in rows] != list(range(32)):
        raise PlotError(f"{path}: the codes are not 0 to 31 in order")
    return (np.array([r["code"] for r in rows]),
            np.array([np.mean([r[o] for o in OUTPUTS]) for r in rows]))


def make_codes(root, out):
    fig, ax = plt.subplots(figsize=SIZE, layout="constrained")
    for corner in ("tt", "slow", "fast"):
        for temp, style in zip(CODE_TEMPS, (":", "-", "--")):
            codes, current = read_codes(root / CODE_RUNS / f"{corner}_temp_{temp:.1f}" / "codes.csv")
            ax.plot(codes, current, style, marker=".", color=COLOURS[corner],
                    label=f"{corner}, {temp:g} C")
    ax.axhline(20.0, color="black", linewidth=0.8)
    ax.axvline(18, color="grey", linewidth=0.8)
    ax.set_xlabel("trim code (TRIM4 the MSB)")
    ax.set_ylabel("output current (uA)")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, ncol=3)
    return _save(fig, out / "trim_codes.png")


PLOTS = {
    "temp": make_temp,
    "vdd": make_vdd,
    "mc": make_mc,
    "wake_tt": lambda root, out: make_wake(root, out, "tt"),
    "wake_slow": lambda root, out: make_wake(root, out, "slow"),
    "model_wake": make_model_wake,
    "codes": make_codes,
}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m poibias.plots")
    parser.add_argument("names", nargs="*", help=f"plots to draw (default all: {' '.join(PLOTS)})")
    parser.add_argument("--out", default=str(OUT), help="folder for the PNG files")
    args = parser.parse_args(argv)
    names = args.names or list(PLOTS)
    unknown = [n for n in names if n not in PLOTS]
    if unknown:
        parser.error(f"unknown plot(s): {' '.join(unknown)}")
    out = Path(args.out) if Path(args.out).is_absolute() else ROOT / args.out
    try:
        for name in names:
            print(PLOTS[name](ROOT, out))
    except (PlotError, WaveError, MeasureError) as err:
        print(f"poibias.plots: error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
