"""Synthetic bench waveforms for the measurement tests, written in the ngspice `wrdata` format.

The function sequence is built in Python with numpy on a coarse grid (100 ns, 1 us along the 1 ms
ramp) refined to 10 ns around every edge and every switch of the output model. Its macro is a
first-order model: each output is F_k x + leak, where x moves towards 1 with time constant tau while
PD is low and VDD is at least 0.9 of its nominal value, and towards 0 with 50 ns otherwise; RDY is
VDD while PD is low and x > rdy_at, else 1 mV. With the switches on grid points the model is
integrated exactly, so its figures are known: wake tau ln 50, RDY tau ln 5, rdy_frac rdy_at.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

VNOM = 1.2
FINALS = (20.0e-6, 20.2e-6, 19.8e-6, 20.1e-6)
LEAK = 0.5e-9        # every output, always
IVDD_PD = 20e-9      # supply current besides the outputs while off
OVERHEAD = 40e-6     # supply current besides the outputs while running (times x)
TAU_OFF = 50e-9
EDGE = 2e-9          # PD edges, 0 to VNOM
US = 1e-6


def write_dat(path, columns: dict) -> Path:
    """Write {name: array} as ngspice `wrdata` does with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with path.open("w") as f:
        f.write(" " + "".join(f"{n:<16s}" for n in names) + "\n")
        for row in data:
            f.write(" " + "".join(f"{v: .9e}  " for v in row) + "\n")
    return path


def _pwl_crossings(bt, bv, level):
    """Times where a piecewise-linear waveform (breakpoints bt, bv) passes through level."""
    out = []
    for (t0, v0), (t1, v1) in zip(zip(bt, bv), zip(bt[1:], bv[1:])):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return out


def _grid(essential, coarse, fine_at, fine_step=10e-9, before=0.1 * US, after=3 * US, gap=0.5e-9):
    """Time grid: all `essential` points, plus coarse points and fine points around `fine_at`,
    those only where they stand at least `gap` from every point kept before them."""
    optional = [np.asarray(coarse)]
    for t in fine_at:
        optional.append(np.arange(t - before, t + after, fine_step))
    ess = np.unique(np.asarray(essential))
    opt = np.unique(np.concatenate(optional))
    opt = opt[(opt >= ess[0]) & (opt <= ess[-1])]
    k = np.clip(np.searchsorted(ess, opt), 1, len(ess) - 1)
    near = np.minimum(np.abs(opt - ess[k - 1]), np.abs(opt - ess[k]))
    merged = np.unique(np.concatenate((ess, opt[near >= gap])))
    keep = [merged[0]]
    essential_set = set(ess.tolist())
    for t in merged[1:]:
        if t - keep[-1] >= gap:
            keep.append(t)
        elif t in essential_set:
            keep[-1] = t
    return np.array(keep)


def function_sequence(vnom=VNOM, tau=0.5 * US, rdy_at=0.8, finals=FINALS, leak=LEAK,
                      dead=False, slow_wake1=False, rdy_fallback=False):
    """The function bench's sequence on the first-order model. Returns (columns, events): events
    holds the PD falling crossing of wake 1 ("wake1") and of the wake after the 20 us PD-high
    window ("wake_b"), and the end of wake 1's window ("wake1_end").

    dead: the outputs never start (x stays 0). slow_wake1: wake 1 moves with 20 us, so its window
    never settles. rdy_fallback: in wake 1's window the outputs overshoot and RDY is high during the
    overshoot only, from x > rdy_at to 3 us after the fall, then low to the window's end."""
    # PD: (start of edge, new level) in us; the crossing is 1 ns after the edge starts.
    wake2 = 240.2
    toggles = [(50, 0), (80, 1), (100, 0),
               (130, 1), (130.003, 0), (160, 1), (160.020, 0), (190, 1), (190.200, 0),
               (220.2, 1), (wake2, 0),
               (wake2 + 0.03, 1), (wake2 + 0.23, 0),          # before the kick releases
               (wake2 + 1.08, 1), (wake2 + 1.28, 0),          # at RDY
               (wake2 + 2.43, 1), (wake2 + 2.63, 0)]          # at 90% settled
    pd_t, pd_v = [0.0], [vnom]
    for ts, new in toggles:
        pd_t += [ts * US, ts * US + EDGE]
        pd_v += [pd_v[-1], new * vnom]
    # VDD: ramp, two brown-outs and a 1 ms ramp, with PD low after the last re-assert.
    b1 = wake2 + 2.63 + 30
    b2 = b1 + 0.1 + 10 + 1 + 30
    b3 = b2 + 0.1 + 10 + 1 + 30
    end = b3 + 0.1 + 10 + 1000 + 40
    vdd_pts = [(0, 0), (10, 1), (b1, 1), (b1 + 0.1, 0), (b1 + 10.1, 0), (b1 + 11.1, 1),
               (b2, 1), (b2 + 0.1, 0.6 / vnom), (b2 + 10.1, 0.6 / vnom), (b2 + 11.1, 1),
               (b3, 1), (b3 + 0.1, 0), (b3 + 10.1, 0), (b3 + 1010.1, 1), (end, 1)]
    vdd_t = [p[0] * US for p in vdd_pts]
    vdd_v = [p[1] * vnom for p in vdd_pts]
    pd_t.append(end * US)
    pd_v.append(pd_v[-1])

    on_switch = (_pwl_crossings(pd_t, pd_v, vnom / 2)
                 + _pwl_crossings(vdd_t, vdd_v, 0.9 * vnom))
    ramp = (b3 + 10.1) * US, (b3 + 1010.1) * US
    coarse = np.concatenate((np.arange(0, ramp[0], 100e-9), np.arange(ramp[0], ramp[1], 1e-6),
                             np.arange(ramp[1], end * US, 100e-9)))
    t = _grid(pd_t + vdd_t + on_switch, coarse, pd_t[1:-1] + vdd_t[1:-1] + on_switch)
    pd = np.interp(t, pd_t, pd_v)
    vdd = np.interp(t, vdd_t, vdd_v)

    # The output model, exact with its switches on grid points.
    w1 = 50 * US + EDGE / 2
    mid = (t[1:] + t[:-1]) / 2
    on = (np.interp(mid, pd_t, pd_v) < vnom / 2) & (np.interp(mid, vdd_t, vdd_v) >= 0.9 * vnom)
    x = np.zeros_like(t)
    for n in range(len(t) - 1):
        if dead:
            break
        slow = slow_wake1 and w1 <= mid[n] <= 80 * US
        tc = (20 * US if slow else tau) if on[n] else TAU_OFF
        u = 1.0 if on[n] else 0.0
        x[n + 1] = u + (x[n] - u) * np.exp(-(t[n + 1] - t[n]) / tc)
    rdy = np.where((pd <= vnom / 2) & (x > rdy_at), vdd, 1e-3)
    if rdy_fallback:
        inside = (t > w1) & (t < 80 * US)
        s = t[inside] - w1
        x[inside] = 1 - np.exp(-s / tau) * np.cos(2 * np.pi * s / (2 * US))   # overshoots
        rdy[inside] = np.where((x[inside] > rdy_at) & (s < 3 * US), vdd[inside], 1e-3)
    cols = {"time": t, "vdd": vdd, "pd": pd, "rdy": rdy}
    for k, f in enumerate(finals):
        cols[f"io{k}"] = f * x + leak
    cols["ivdd"] = IVDD_PD + sum(cols[f"io{k}"] for k in range(4)) + OVERHEAD * x
    events = {"wake1": w1, "wake1_end": 80 * US + EDGE / 2, "wake_b": 100 * US + EDGE / 2}
    return cols, events


def first_order_step(t_fall=20 * US, tau=0.5 * US, final=20e-6, vnom=VNOM, end=60 * US,
                     rising=False):
    """PD falls (or rises) at t_fall (2 ns edge, crossing 1 ns later); the output is a first-order
    step of time constant tau from that crossing. Grid 10 ns from t_fall to t_fall + 10 us,
    100 ns elsewhere. Returns (columns, PD crossing time)."""
    t_cross = t_fall + EDGE / 2
    t = _grid([0.0, t_fall, t_cross, t_fall + EDGE, end],
              np.arange(0, end, 100e-9), [t_fall], after=10 * US)
    start, stop = (0.0, vnom) if rising else (vnom, 0.0)
    pd = np.interp(t, [0, t_fall, t_fall + EDGE, end], [start, start, stop, stop])
    io = np.where(t > t_cross, final * (1 - np.exp(-(t - t_cross) / tau)), 0.0)
    return {"time": t, "vdd": np.full_like(t, vnom), "pd": pd, "io0": io}, t_cross


@pytest.fixture
def sequence():
    return function_sequence


@pytest.fixture
def step():
    return first_order_step


@pytest.fixture
def dat():
    return write_dat


@pytest.fixture
def cases():
    return Path(__file__).parent / "cases"
