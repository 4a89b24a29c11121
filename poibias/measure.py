# ================================================================================================
# measure.py   figures of the poibias benches from waveforms
# ================================================================================================
"""Measures on poibias bench waveforms: the definitions of the figures the specification judges.

Pure functions on numpy arrays in SI units (s, V, A); a figure's name carries its printed unit
(`wake_us`, `off_na`). Edges are crossings interpolated linearly between samples; a measuring window
takes the samples inside it and the values interpolated at its two ends, and a mean over it is the
time-weighted (trapezoidal) mean, since ngspice steps are uneven. A window that is empty or lies
outside the run raises MeasureError; so does an edge of the wrong direction.

Definitions (architecture, "Benches and rows"; design review, R7):
- PD is high where pd > vnom/2 and VDD is steady where vdd >= 0.995 vnom (vnom: the corner's
  nominal VDD). RDY is a logic signal on VDD, so the invariant judges it high where
  rdy > vdd(t)/2 and VDD is at or above the corner's RDY floor (design review R11); below the
  floor no logic on that supply has a meaning. Within windows VDD is steady, and RDY times are
  taken at vnom/2.
- The RDY floor is measured in the same run, by a slow sweep of VDD down from vnom to 0.05 V with
  PD low: the lowest VDD at which the detector still holds RDY below VDD/2 once F, L or H calls
  for low. The sweep is the run's closing ramp, quasi-static for the detector, because a DC sweep
  of the macro stops at folds below 0.14 V.
- A PD-high window is a maximal interval with PD high and VDD steady; a PD-low window likewise
  with PD low. A window starts at a PD edge (for a PD-low window: a wake), where VDD became steady
  (a power-up) or at the start of the run, and ends at a PD edge, a VDD drop or the end of the run.
- A PD-low window of at least 20 us is eligible; its final value per output is the mean of its last
  5 us, and it is settled when every output is flat there: (max - min) <= 0.2% of the mean.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

OUTPUTS = ("io0", "io1", "io2", "io3")

SPAN = 5e-6          # a final value is the mean of the last 5 us ...
FLAT = 0.002         # ... flat within 0.2% of that mean
TOL = 0.02           # wake-up: every output within +-2% of its final value
# VDD is steady from 0.995 of the corner's nominal VDD. The benches' supply is stiff; a looser bound
# (0.97) let a window's last 5 us run tens of ns into a brown-out's ramp, where the outputs already
# move, and a settled window read as never settling.
STEADY = 0.995
ELIGIBLE = 20e-6     # a PD-low window has a final value from 20 us on
WAKE_FROM = 5e-6     # a wake counts after a PD-high window of at least 5 us; off windows likewise
OFF_DELAY = 1e-6     # off figures start 1 us after a PD-high window starts
OFF_MAX = 10e-9      # invariant: every output under 10 nA while PD is high
IOUT_MIN, IOUT_MAX = 9e-6, 45e-6   # every settled output within 9 to 45 uA
RDY_EARLY = 0.5      # invariant: RDY never high while an output is below half its final value
PD_IVDD_SPAN = 10e-6     # power-down supply current: mean over the last 10 us ...
PD_IVDD_WINDOW = 30e-6   # ... of the first PD-high window, which must be at least 30 us long
PD_GUARD = 50e-9     # RDY is judged up to 50 ns before a PD rise ends a window: RDY follows PD
                     # through the input buffer, whose threshold is not exactly vnom/2
END_GUARD = 50e-9    # a window's final value is taken over the span that ends this long before a
                     # PD edge or a VDD drop ends it: the outputs follow a supply ramp within one
                     # sample, before VDD has left its steady band
LINE_BAND = 2e-3     # line bench: a VDD plateau stays within 2 mV of its level ...
LINE_MIN = 10e-6     # ... for at least 10 us
GM_TEMPS = (-20.0, 27.0, 85.0)
FLOOR_END = 0.051     # the floor sweep runs down to 0.05 V
# The startup bench has no floor sweep of its own; its RDY is judged above the floor that the
# function bench's closing ramp gives at every corner, the ramp's end.
STARTUP_FLOOR = 0.05


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for (empty window, wrong edge, no event)."""


@dataclass(frozen=True)
class Issue:
    """A broken invariant (or, for the bias and kick benches, a note on the run), found at time `t`."""
    t: float
    kind: str

    def __str__(self) -> str:
        return f"window at {self.t * 1e6:.3f} us: {self.kind}"


@dataclass(frozen=True)
class Interval:
    """A maximal run of samples on one side of a level; the edges say whether each end is a crossing
    (True) or the start or end of the run (False)."""
    start: float
    end: float
    start_edge: bool
    end_edge: bool


@dataclass(frozen=True)
class Window:
    """A PD-high or PD-low window with VDD steady. `cause` and `end_cause` are "pd" (a PD edge),
    "vdd" (VDD became steady, or dropped) or "run" (start or end of the run)."""
    start: float
    end: float
    pd_high: bool
    cause: str
    end_cause: str

    @property
    def length(self) -> float:
        return self.end - self.start

    @property
    def settled_end(self) -> float:
        """Where the final value's span ends: END_GUARD before a PD edge or VDD drop ends the
        window, the window's end when the run ends it."""
        return self.end - END_GUARD if self.end_cause in ("pd", "vdd") else self.end


# ---- edges, windows and values --------------------------------------------------------------

def _cross(t, y, i, level) -> float:
    """Time between samples i and i+1 where the straight line through them meets `level`."""
    y0, y1 = y[i], y[i + 1]
    if y1 == y0:
        return float(t[i + 1])
    f = min(max((level - y0) / (y1 - y0), 0.0), 1.0)
    return float(t[i] + f * (t[i + 1] - t[i]))


def _runs(t, y, mask, level) -> list[Interval]:
    """Maximal runs of samples where `mask` holds, their ends at the crossings of `level`."""
    d = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    starts = np.nonzero(d == 1)[0]
    ends = np.nonzero(d == -1)[0] - 1
    last = len(t) - 1
    return [Interval(float(t[0]) if i == 0 else _cross(t, y, i - 1, level),
                     float(t[-1]) if j == last else _cross(t, y, j, level),
                     i > 0, j < last)
            for i, j in zip(starts, ends)]


def crossings(t, y, level, edge="both") -> np.ndarray:
    """Times where y crosses `level`, linearly interpolated. A rising crossing goes from y <= level
    to y > level, a falling one the other way. `edge` is "rise", "fall" or "both"."""
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', not {edge!r}")
    high = y > level
    change = np.nonzero(high[1:] != high[:-1])[0]
    return np.array([_cross(t, y, i, level) for i in change
                     if edge == "both" or (edge == "rise") == bool(high[i + 1])])


def edge_at(t, y, t_edge, level) -> str:
    """Direction ("rise" or "fall") of the crossing of `level` at t_edge. The nearest crossing must
    lie within the sample spacing around t_edge; otherwise there is no edge there (MeasureError)."""
    k = int(np.clip(np.searchsorted(t, t_edge), 1, len(t) - 1))
    near = float(t[min(k + 1, len(t) - 1)] - t[max(k - 2, 0)])
    best, kind = None, None
    for name in ("rise", "fall"):
        times = crossings(t, y, level, name)
        if times.size:
            c = float(times[np.argmin(np.abs(times - t_edge))])
            if best is None or abs(c - t_edge) < abs(best - t_edge):
                best, kind = c, name
    if best is None or abs(best - t_edge) > near:
        raise MeasureError(f"no edge through {level:.4g} at t = {t_edge * 1e6:.4f} us")
    return kind


def require_edge(t, y, t_edge, level, edge, name="pd") -> None:
    """Raise MeasureError unless `name` has an edge of direction `edge` at t_edge."""
    got = edge_at(t, y, t_edge, level)
    if got != edge:
        raise MeasureError(f"{name}: expected a {'falling' if edge == 'fall' else 'rising'} edge "
                           f"at t = {t_edge * 1e6:.4f} us, found a "
                           f"{'falling' if got == 'fall' else 'rising'} one")


def windows(t, pd, vdd, vnom) -> list[Window]:
    """PD-high and PD-low windows with VDD steady, in time order (definitions: module docstring)."""
    level = vnom / 2
    steady = _runs(t, vdd, vdd >= STEADY * vnom, STEADY * vnom)
    high = pd > level
    out = []
    for pd_high, runs in ((True, _runs(t, pd, high, level)), (False, _runs(t, pd, ~high, level))):
        for p in runs:
            for s in steady:
                a, b = max(p.start, s.start), min(p.end, s.end)
                if b <= a:
                    continue
                if p.start_edge and p.start >= s.start:
                    cause = "pd"
                elif s.start_edge and s.start >= p.start:
                    cause = "vdd"
                else:
                    cause = "run"
                if p.end_edge and p.end <= s.end:
                    end_cause = "pd"
                elif s.end_edge and s.end <= p.end:
                    end_cause = "vdd"
                else:
                    end_cause = "run"
                out.append(Window(a, b, pd_high, cause, end_cause))
    return sorted(out, key=lambda w: w.start)


def stretch(t, y, a, b) -> tuple[np.ndarray, np.ndarray]:
    """The measuring window [a, b]: the samples strictly inside it and the values interpolated at
    a and b. Empty (b <= a) or outside the run: MeasureError."""
    if not b > a:
        raise MeasureError(f"empty measuring window [{a * 1e6:.4f}, {b * 1e6:.4f}] us")
    if a < t[0] or b > t[-1]:
        raise MeasureError(f"measuring window [{a * 1e6:.4f}, {b * 1e6:.4f}] us lies outside the "
                           f"run [{t[0] * 1e6:.4f}, {t[-1] * 1e6:.4f}] us")
    i, j = np.searchsorted(t, a, "right"), np.searchsorted(t, b, "left")
    tt = np.concatenate(([a], t[i:j], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[i:j], [np.interp(b, t, y)]))
    return tt, yy


def mean_over(t, y, a, b) -> float:
    """Time-weighted mean of y over [a, b]."""
    tt, yy = stretch(t, y, a, b)
    return float(np.trapezoid(yy, tt) / (b - a))


def final_value(t, y, t_end, span=SPAN, flat=FLAT) -> tuple[float, bool]:
    """Final value: the mean of y over the `span` before t_end, and whether y is flat there,
    (max - min) <= flat * |mean|."""
    tt, yy = stretch(t, y, t_end - span, t_end)
    mean = float(np.trapezoid(yy, tt) / span)
    return mean, bool(yy.max() - yy.min() <= flat * abs(mean))


def settle_time(t, y, t_edge, final, tol=TOL, t_end=None) -> float:
    """Time from t_edge to the last instant in [t_edge, t_end] that y is outside
    final +- tol*|final| (interpolated where it enters the band): 0 if it never is, t_end - t_edge
    if it still is at t_end. t_end defaults to the end of the run."""
    t_end = float(t[-1]) if t_end is None else t_end
    tt, yy = stretch(t, y, t_edge, t_end)
    band = tol * abs(final)
    out = np.abs(yy - final) > band
    if not out.any():
        return 0.0
    i = int(np.nonzero(out)[0][-1])
    if i == len(tt) - 1:
        return t_end - t_edge
    edge = final + band if yy[i] > final else final - band
    return float(tt[i] + (edge - yy[i]) * (tt[i + 1] - tt[i]) / (yy[i + 1] - yy[i]) - t_edge)


def wake_time(t, pd, outputs, t_fall, t_end, finals, vnom, tol=TOL) -> float:
    """Wake-up: from the PD falling crossing at t_fall to the last instant any output is outside
    +-tol of its final value, within [t_fall, t_end]. t_fall must be a falling PD edge."""
    require_edge(t, pd, t_fall, vnom / 2, "fall")
    return max(settle_time(t, y, t_fall, f, tol, t_end) for y, f in zip(outputs, finals))


def rdy_time(t, pd, rdy, t_fall, t_end, vnom) -> tuple[float, bool]:
    """RDY time: from the PD falling crossing at t_fall to the last instant RDY is low in
    [t_fall, t_end] (0 if RDY is never low there). Returns (time, low_at_end); when RDY is low at
    t_end the time is t_end - t_fall. t_fall must be a falling PD edge."""
    level = vnom / 2
    require_edge(t, pd, t_fall, level, "fall")
    tt, yy = stretch(t, rdy, t_fall, t_end)
    if yy[-1] <= level:
        return t_end - t_fall, True
    low = np.nonzero(yy <= level)[0]
    if low.size == 0:
        return 0.0, False
    return _cross(tt, yy, int(low[-1]), level) - t_fall, False


def _locate(times, wins) -> np.ndarray:
    """For each instant, the index in `wins` (disjoint, in time order) of the window that contains
    it, else of the next one after it, else of the last one before it."""
    starts = np.array([w.start for w in wins])
    ends = np.array([w.end for w in wins])
    j = np.searchsorted(starts, times, "right") - 1
    inside = (j >= 0) & (times <= ends[np.maximum(j, 0)])
    return np.where(inside, j, np.minimum(j + 1, len(wins) - 1))


def window_finals(t, outs, x) -> tuple[list[float], Issue | None]:
    """The outputs' finals in window x (the mean of its last 5 us), and an issue when any of them
    is not flat within 0.2% there (the window never settles)."""
    finals, flats = zip(*(final_value(t, y, x.settled_end) for y in outs))
    if all(flats):
        return list(finals), None
    bad = [n for n, ok in zip(OUTPUTS, flats) if not ok]
    return list(finals), Issue(x.start, f"never settles: {' '.join(bad)} not flat within 0.2% "
                                        "over the last 5 us")


def range_issue(x, finals) -> Issue | None:
    """An issue when any of window x's finals lies outside 9 to 45 uA."""
    bad = [f"{n} {f * 1e6:.3f} uA" for n, f in zip(OUTPUTS, finals)
           if not IOUT_MIN <= f <= IOUT_MAX]
    return Issue(x.start, f"final outside 9 to 45 uA: {', '.join(bad)}") if bad else None


def rdy_judged(t, vdd, rdy, outs, settled, wins, floor) -> tuple[float, list[Issue]]:
    """RDY against the outputs: the least min_k io_k/final_k over every sample (and every rising
    RDY crossing) with RDY high (rdy > vdd/2, VDD at or above `floor`), final_k from the settled
    window in `settled` ((window, finals) pairs) that contains the instant, else the next, else the
    last before; a final <= 0 gives a share of 0. Issues: RDY never high, no settled window (the
    share is then 0), and RDY high with an output below half its final, once for each window of
    `wins` that holds such an instant (else the next)."""
    issues: list[Issue] = []
    margin = rdy - vdd / 2
    high_idx = np.nonzero((margin > 0) & (vdd >= floor))[0]
    rises = crossings(t, margin, 0.0, "rise")
    rises = rises[np.interp(rises, t, vdd) >= floor]
    when = np.concatenate((t[high_idx], rises))
    vals = [np.concatenate((y[high_idx], np.interp(rises, t, y))) for y in outs]
    rdy_frac = 0.0
    if when.size == 0:
        issues.append(Issue(float(t[0]), "RDY never high"))
    if not settled:
        issues.append(Issue(float(t[0]), "no settled window: rdy_frac has no final value"))
    if when.size and settled:
        ref = _locate(when, [x for x, _ in settled])
        finals = np.array([f for _, f in settled])[ref]          # (instants, outputs)
        share = np.column_stack(vals) / np.where(finals > 0, finals, np.inf)
        share = np.where(finals > 0, share, 0.0).min(axis=1)
        rdy_frac = float(share.min())
        early = share < RDY_EARLY
        if early.any():                 # settled windows exist, so `wins` is not empty
            owner = _locate(when[early], wins)
            for k in sorted(set(owner.tolist())):
                first = float(when[early][owner == k].min())
                worst = float(share[early][owner == k].min())
                issues.append(Issue(wins[k].start, f"RDY high at {first * 1e6:.4f} us with an "
                                                   f"output at {worst:.3f} of its final value"))
    return rdy_frac, issues


# ---- benches ------------------------------------------------------------------------------

def run_finals(w) -> tuple[list[float], list[Issue]]:
    """The four outputs' finals over the last 5 us of the run, and an issue for each output that
    is not flat within 0.2% there."""
    t = w["time"]
    t_end = float(t[-1])
    finals, issues = [], []
    for name in OUTPUTS:
        f, ok = final_value(t, w[name], t_end)
        finals.append(f)
        if not ok:
            issues.append(Issue(t_end - SPAN, f"{name} not flat within 0.2% over the last 5 us"))
    return finals, issues


def bias_figures(w) -> tuple[dict, list[Issue]]:
    """bias: finals over the last 5 us of the run. iout_ua per output; ovh_ua = mean ivdd less the
    four outputs; pair_pct = 100 (I0 - I3) / ((I0 + I3)/2), signed; settled = 1 when every output
    is flat within 0.2% there, else 0 (the figures print anyway)."""
    t = w["time"]
    t_end = float(t[-1])
    finals, issues = run_finals(w)
    ivdd = mean_over(t, w["ivdd"], t_end - SPAN, t_end)
    pair_mean = (finals[0] + finals[3]) / 2
    if pair_mean <= 0:
        raise MeasureError(f"pair_pct undefined: mean of io0 and io3 is {pair_mean:.4g} A")
    return {"iout_ua": [f * 1e6 for f in finals],
            "ovh_ua": (ivdd - sum(finals)) * 1e6,
            "pair_pct": 100 * (finals[0] - finals[3]) / pair_mean,
            "settled": 0 if issues else 1}, issues


def plateaus(t, v, band=LINE_BAND, min_len=LINE_MIN) -> list[tuple[float, float, float]]:
    """Plateaus of v, in time order: maximal runs of samples, grown greedily from the earliest, over
    which max - min <= 2 band (every sample within band of the level (max + min)/2), kept when at
    least min_len long. Each is (start, end, level)."""
    out = []
    s, n = 0, len(t)
    while s < n:
        lo = hi = v[s]
        e = s
        while e + 1 < n and max(hi, v[e + 1]) - min(lo, v[e + 1]) <= 2 * band:
            e += 1
            lo, hi = min(lo, v[e]), max(hi, v[e])
        if t[e] - t[s] >= min_len:
            out.append((float(t[s]), float(t[e]), float((lo + hi) / 2)))
        s = e + 1
    return out


def line_figures(w) -> tuple[dict, list[Issue]]:
    """line: three VDD plateaus (1.08, 1.2, 1.32 V in time order); each output's final over the last
    5 us of each, flat within 0.2%; change_pct = 100 |I(1.32) - I(1.08)| / I(1.2) per output."""
    t = w["time"]
    found = plateaus(t, w["vdd"])
    levels = " ".join(f"{p[2]:.4f}" for p in found)
    if len(found) != 3:
        raise MeasureError(f"need exactly 3 VDD plateaus of at least 10 us, found {len(found)} "
                           f"(levels {levels or 'none'} V)")
    if not found[0][2] < found[1][2] < found[2][2]:
        raise MeasureError(f"VDD plateaus not rising in time order (levels {levels} V)")
    change = []
    for name in OUTPUTS:
        finals = []
        for start, end, level in found:
            f, ok = final_value(t, w[name], end - END_GUARD)
            if not ok:
                raise MeasureError(f"{name} not flat within 0.2% over the last 5 us of the "
                                   f"{level:.4f} V plateau (ending {end * 1e6:.3f} us)")
            finals.append(f)
        if finals[1] <= 0:
            raise MeasureError(f"{name} is {finals[1]:.4g} A at the middle plateau")
        change.append(100 * abs(finals[2] - finals[0]) / finals[1])
    return {"change_pct": change}, []


def startup_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """startup: over PD-low windows (VDD steady) of at least 20 us, the least final (mean of the
    last 5 us, no flatness asked) of any output, in uA; 0 when there is no such window (a failure).
    rdy_frac is the function bench's (rdy_judged) over the same windows, those flat within 0.2%
    as its settled windows, with RDY judged above STARTUP_FLOOR."""
    t = w["time"]
    outs = [w[name] for name in OUTPUTS]
    wins = windows(t, w["pd"], w["vdd"], vnom)
    lows = [x for x in wins if not x.pd_high and x.length >= ELIGIBLE]
    if not lows:
        return {"iout_min_ua": 0.0, "rdy_frac": 0.0}, [Issue(float(t[0]), "no PD-low window of "
                                                                          "at least 20 us")]
    settled, issues = [], []
    least = math.inf
    for x in lows:
        finals, unsettled = window_finals(t, outs, x)
        least = min(least, *finals)
        if unsettled is None:
            settled.append((x, finals))
        else:
            issues.append(unsettled)
    rdy_frac, found = rdy_judged(t, w["vdd"], w["rdy"], outs, settled, wins, STARTUP_FLOOR)
    issues = sorted(issues + found, key=lambda i: i.t)
    return {"iout_min_ua": least * 1e6, "rdy_frac": rdy_frac}, issues


KICK_NEVER = 99.0    # kick bench: release_share printed when the kick fires and never releases


def kick_edges(t, kg, after, level) -> tuple[float | None, float | None]:
    """The kick's first firing (MK's gate KG falling through `level`) after `after`, and its
    release (KG rising again) after that; None for either that does not happen."""
    fired = crossings(t, kg, level, "fall")
    fired = fired[fired > after]
    if not fired.size:
        return None, None
    released = crossings(t, kg, level, "rise")
    released = released[released > fired[0]]
    return float(fired[0]), (float(released[0]) if released.size else None)


def share_at(t, outs, instant, finals) -> float:
    """The outputs' mean at `instant` over the mean of their finals."""
    return float(np.mean([np.interp(instant, t, y) for y in outs]) / np.mean(finals))


def off_stretches(t, outs, rdy, offs, level) -> tuple[float, float, list[Issue]]:
    """Largest |output| and |RDY| from OFF_DELAY after the start of each PD-high window in `offs`
    to its settled end, with an issue for an output above OFF_MAX or RDY above `level`."""
    off_a = off_v = 0.0
    issues: list[Issue] = []
    for x in offs:
        a = x.start + OFF_DELAY
        # up to END_GUARD before the PD fall: the buffer switches before the pin crosses vnom/2
        worst = max(float(np.abs(stretch(t, y, a, x.settled_end)[1]).max()) for y in outs)
        v = stretch(t, rdy, a, x.settled_end)[1]
        off_a, off_v = max(off_a, worst), max(off_v, float(np.abs(v).max()))
        if worst > OFF_MAX:
            issues.append(Issue(x.start, f"output at {worst * 1e9:.3f} nA while PD is high"))
        if v.max() > level:
            issues.append(Issue(x.start, f"RDY at {v.max():.3f} V while PD is high"))
    return off_a, off_v, issues


def kick_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """kick: one wake (PD falls once, VDD steady) and the run settled after it.
    leak_na = |mean of ik over the last 5 us| in nA.
    release_share (review finding R9) = the mean of the four outputs at the instant MK's gate KG
    rises through vnom/2 (the kick releases), over the mean of their finals (last 5 us). KG must fall
    through vnom/2 after PD falls (the kick fires; otherwise MeasureError). If it never rises again,
    release_share = KICK_NEVER (a fail value) and an issue says so."""
    t, level = w["time"], vnom / 2
    falls = crossings(t, w["pd"], level, "fall")
    if falls.size != 1 or crossings(t, w["pd"], level, "rise").size:
        raise MeasureError(f"kick: PD must fall once and stay low; it falls {falls.size} times")
    t_pd = float(falls[0])
    end = float(t[-1])
    leak = abs(mean_over(t, w["ik"], end - SPAN, end)) * 1e9
    fired, released = kick_edges(t, w["kg"], t_pd, level)
    if fired is None:
        raise MeasureError(f"kick: KG never falls through {level:.3g} V after PD falls: the kick does not fire")
    finals, issues = run_finals(w)
    for name, value in zip(OUTPUTS, finals):
        if value <= 0:
            raise MeasureError(f"kick: {name} has no positive final value ({value:.4g} A)")
    if released is None:
        issues.append(Issue(fired, "the kick fired and never released"))
        return {"leak_na": leak, "release_share": KICK_NEVER}, issues
    outs = [w[name] for name in OUTPUTS]
    return {"leak_na": leak, "release_share": share_at(t, outs, released, finals)}, issues


def gm_figures(w) -> tuple[dict, list[Issue]]:
    """gm: one row at each of -20, 27 and 85 C; dev_pct = 100 max_T |gm(T)/gm(27) - 1|."""
    temp, gm = w["temp"], w["gm"]
    for want in GM_TEMPS:
        count = int(np.sum(np.abs(temp - want) < 1e-6))
        if count != 1:
            raise MeasureError(f"gm: {count} rows at {want:g} C, need exactly one")
    if len(temp) != len(GM_TEMPS):
        raise MeasureError(f"gm: {len(temp)} rows, need one at each of -20, 27 and 85 C")
    if (gm <= 0).any():
        raise MeasureError(f"gm: not positive at {temp[gm <= 0][0]:g} C ({gm[gm <= 0][0]:.4g} A/V)")
    g27 = float(gm[np.abs(temp - 27.0) < 1e-6][0])
    return {"dev_pct": float(100 * np.max(np.abs(gm / g27 - 1)))}, []


def rdy_floor(wf) -> float:
    """The RDY floor from a slow sweep of VDD falling (columns vsweep, rdysweep): past the points
    at the top where RDY is high (rdy >= VDD/2, the core running), the lowest VDD of the run of
    points that follows with rdy < VDD/2. The sweep's last point when that run reaches it.
    MeasureError: fewer than two points, VDD rising anywhere, a sweep that stops above
    FLOOR_END, or RDY never below VDD/2."""
    v, rdy = wf["vsweep"], wf["rdysweep"]
    if len(v) < 2:
        raise MeasureError(f"floor sweep: {len(v)} point(s), need a sweep")
    if (np.diff(v) > 0).any():
        k = int(np.argmax(np.diff(v) > 0)) + 1
        raise MeasureError(f"floor sweep: VDD does not fall at point {k} ({v[k - 1]:.9g} V, "
                           f"then {v[k]:.9g} V)")
    if v[-1] > FLOOR_END:
        raise MeasureError(f"floor sweep: stops at {v[-1]:.9g} V, above {FLOOR_END:g} V")
    low = rdy < v / 2
    if not low.any():
        raise MeasureError("floor sweep: RDY is never below VDD/2")
    first = int(np.argmax(low))
    run = low[first:]
    last = first + (int(np.argmin(run)) - 1 if not run.all() else len(run) - 1)
    return float(v[last])


def function_run_figures(w, wf, vnom) -> tuple[dict, list[Issue]]:
    """function: the sequence's figures with RDY judged above the floor that the same run's
    closing sweep gives, and that floor as rdy_floor_v."""
    floor = rdy_floor(wf)
    fig, issues = function_figures(w, vnom, floor)
    fig["rdy_floor_v"] = floor
    return fig, issues


def function_figures(w, vnom, floor) -> tuple[dict, list[Issue]]:
    """function: the power-down, wake, ready and power-up sequence. Returns the seven figures and
    the broken invariants (errors = their count). Definitions, beyond the module docstring:
    - wake_us: over wakes from a PD-high window of at least 5 us into an eligible window, PD
      crossing to the last instant any output is outside +-2% of final; a window that never
      settles, or whose finals are outside 9 to 45 uA, counts its whole length. No such wake: an
      error, and wake_us is the longest PD-low window (the run's length if there is none).
    - rdy_us: over eligible windows that start at a PD fall, PD crossing to the last instant RDY is
      low (judged up to PD_GUARD before a PD rise); RDY low at the end counts the whole length and
      an error, which eligible power-up windows also get. None: as wake_us's failure value.
    - rdy_frac: the least min_k io_k/final_k over every sample (and every rising RDY crossing) with
      RDY high (rdy > vdd/2, VDD at or above `floor`), final_k from the eligible settled window
      that contains the instant, else the next, else the last before; a final <= 0 gives a share
      of 0. No settled window, or RDY never high: 0 and an error.
    - off_na, off_rdy_pct: largest |io_k| (nA) and |rdy| (% of vnom) from 1 us after the start of
      each PD-high window of at least 5 us to END_GUARD before its end. None: MeasureError.
    - pd_ivdd_na: |mean ivdd| over the last 10 us of the first PD-high window, ending END_GUARD
      before the PD fall (the window at least 30 us, else MeasureError).
    - errors, once per window: output above 10 nA or RDY above vnom/2 in an off stretch; RDY high
      with an output below half its final (the window holding the instant, else the next); an
      eligible window with a final outside 9 to 45 uA; one that never settles; RDY low at an
      eligible window's end; no wake to measure.
    """
    t, pd, vdd, rdy = w["time"], w["pd"], w["vdd"], w["rdy"]
    outs = [w[name] for name in OUTPUTS]
    level = vnom / 2
    issues: list[Issue] = []
    wins = windows(t, pd, vdd, vnom)
    highs = [x for x in wins if x.pd_high]
    lows = [x for x in wins if not x.pd_high]
    fail_len = max((x.length for x in lows), default=float(t[-1] - t[0]))

    # Eligible PD-low windows: finals, settling, the wake and the RDY time.
    settled: list[tuple[Window, list[float]]] = []
    wakes, rdys = [], []
    for x in lows:
        if x.length < ELIGIBLE:
            continue
        finals, unsettled = window_finals(t, outs, x)
        good = unsettled is None
        if good:
            settled.append((x, finals))
        else:
            issues.append(unsettled)
        out_of_range = range_issue(x, finals)
        if out_of_range:
            issues.append(out_of_range)
        t_rdy = x.end - PD_GUARD if x.end_cause == "pd" else x.end
        if x.cause == "pd":
            # the PD-high window that this fall ends: one crossing ends it and starts x
            before = [h for h in highs if abs(h.end - x.start) <= 1e-15]
            if before and before[0].length >= WAKE_FROM:
                wakes.append(wake_time(t, pd, outs, x.start, x.end, finals, vnom)
                             if good and not out_of_range else x.length)
            r, low_at_end = rdy_time(t, pd, rdy, x.start, t_rdy, vnom)
            rdys.append(x.length if low_at_end else r)
        else:
            low_at_end = np.interp(t_rdy, t, rdy) <= level
        if low_at_end:
            issues.append(Issue(x.start, "RDY not high once settled (low at the window's end)"))
    if not wakes:
        issues.append(Issue(float(t[0]), "no wake to measure (no eligible PD-low window after a "
                                         "PD-high window of at least 5 us)"))

    # RDY against the outputs, at every instant RDY is high above the floor.
    rdy_frac, found = rdy_judged(t, vdd, rdy, outs, settled, wins, floor)
    issues += found

    # PD high: the off stretches and the power-down supply current.
    offs = [x for x in highs if x.length >= WAKE_FROM]
    if not offs:
        raise MeasureError("no PD-high window of at least 5 us: off_na and off_rdy_pct have "
                           "no measuring window")
    off_a, off_v, found = off_stretches(t, outs, rdy, offs, level)
    issues += found
    if not highs or highs[0].length < PD_IVDD_WINDOW:
        raise MeasureError("the first PD-high window is shorter than 30 us: no pd_ivdd_na")
    first = highs[0]
    pd_ivdd = abs(mean_over(t, w["ivdd"], first.settled_end - PD_IVDD_SPAN, first.settled_end))

    issues.sort(key=lambda i: i.t)
    return {"errors": len(issues),
            "wake_us": (max(wakes) if wakes else fail_len) * 1e6,
            "rdy_us": (max(rdys) if rdys else fail_len) * 1e6,
            "rdy_frac": rdy_frac,
            "off_na": off_a * 1e9,
            "off_rdy_pct": 100 * off_v / vnom,
            "pd_ivdd_na": pd_ivdd * 1e9}, issues


# ---- rdy: the drawn detector on a waking core ------------------------------------------------

def rdy_share_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """rdy: one wake of a core with the drawn detector on its NBG and on a lagging PB; PD follows
    the supply up, then falls once.
    share_min = the output (io) at the first instant RDY rises above VDD(t)/2, judged from where VDD
    becomes steady, over its final value (the mean of the run's last 5 us). PD must fall once, and
    the run must go on for at least 20 us after it. RDY already high where VDD becomes steady gives
    the output there; RDY that never rises is a MeasureError, so no figure is printed.
    rdy_us = the time from the PD crossing to that rise."""
    t, vdd, rdy, io = w["time"], w["vdd"], w["rdy"], w["io"]
    level = vnom / 2
    falls = crossings(t, w["pd"], level, "fall")
    if falls.size != 1:
        raise MeasureError(f"rdy: PD must fall once and stay low; it falls {falls.size} times")
    t_pd = float(falls[0])
    if (crossings(t, w["pd"], level, "rise") > t_pd).any():
        raise MeasureError("rdy: PD rises again after the wake")
    end = float(t[-1])
    if end - t_pd < ELIGIBLE:
        raise MeasureError(f"rdy: the run ends {(end - t_pd) * 1e6:.3f} us after the wake, "
                           f"under {ELIGIBLE * 1e6:.0f} us")
    final, flat = final_value(t, io, end)
    if not final > 0:
        raise MeasureError(f"rdy: final output {final:.4g} A is not positive")
    issues = [] if flat else [Issue(end - SPAN, "output not flat within 0.2% over the last 5 us")]
    steady = crossings(t, vdd, STEADY * vnom, "rise")
    if vdd[0] >= STEADY * vnom:
        t_on = float(t[0])
    elif steady.size:
        t_on = float(steady[0])
    else:
        raise MeasureError("rdy: VDD never reaches its steady band")
    tt, margin = stretch(t, rdy - vdd / 2, t_on, end)
    if margin[0] > 0:
        t_rise = t_on
    else:
        rises = crossings(tt, margin, 0.0, "rise")
        if not rises.size:
            raise MeasureError(f"rdy: RDY never rises above VDD/2 (largest {rdy.max():.4g} V)")
        t_rise = float(rises[0])
    share = float(np.interp(t_rise, t, io)) / final
    return {"share_min": share, "rdy_us": (t_rise - t_pd) * 1e6}, issues


# ---- trip: the ready detector's DC trip shares ------------------------------------------------

TRIP_COLUMNS = ("v-sweep", "rdy", "io0", "io0ref", "fo", "lo", "hb")
# RDY = F and L and H and not PD: the comparators' restored outputs, the gate's inputs
GATE_INPUTS = ("fo", "lo", "hb")
TRIP_REF_TOL = 0.01  # a sweep's last point must give the reference's final IOUT0 within 1%


def trip_share(w, vnom, comparator, rising, sweep="sweep") -> float:
    """IOUT0 where RDY first rises through vnom/2 in one DC sweep, over IOUT0 at the sweep's last
    point (the reference's operating point). `comparator` is the gate input ("fo" or "lo") that the
    sweep trips; `rising` says whether the swept voltage (column v-sweep) increases. IOUT0 at the
    crossing is interpolated linearly between the two points around it, at RDY's fraction.

    MeasureError, naming `sweep`: fewer than two points, a sweep that is not strictly monotonic in
    its direction, RDY high at the first point, never rising, rising more than once or falling
    back, a last IOUT0 <= 0 or more than 1% off the reference's final IOUT0 (io0ref), and a rise
    that is not the comparator's: at the last point before it, `comparator` must be low and the
    other gate inputs high."""
    v, rdy, io0 = w["v-sweep"], w["rdy"], w["io0"]
    level = vnom / 2
    if len(v) < 2:
        raise MeasureError(f"{sweep}: {len(v)} point(s), need a sweep")
    step = np.diff(v) if rising else -np.diff(v)
    if (step <= 0).any():
        k = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"{sweep}: the swept voltage does not {'rise' if rising else 'fall'} "
                           f"at point {k} ({v[k - 1]:.9g} V, then {v[k]:.9g} V)")
    final, ref = float(io0[-1]), float(w["io0ref"][-1])
    if final <= 0:
        raise MeasureError(f"{sweep}: IOUT0 at the sweep's end is {final:.4g} A, not positive")
    if ref <= 0 or abs(final / ref - 1) > TRIP_REF_TOL:
        raise MeasureError(f"{sweep}: IOUT0 at the sweep's end ({final:.6g} A) is not the "
                           f"reference's final IOUT0 ({ref:.6g} A) within 1%")
    if rdy[0] > level:
        raise MeasureError(f"{sweep}: RDY is high ({rdy[0]:.4g} V) at the sweep's start "
                           f"({v[0]:.6g} V)")
    high = rdy > level
    change = np.nonzero(high[1:] != high[:-1])[0]
    rises = [int(i) for i in change if high[i + 1]]
    falls = [int(i) for i in change if not high[i + 1]]
    if not rises:
        raise MeasureError(f"{sweep}: RDY never crosses {level:.4g} V (largest {rdy.max():.4g} V)")
    if len(rises) > 1:
        at = ", ".join(f"{v[i + 1]:.6g} V" for i in rises)
        raise MeasureError(f"{sweep}: RDY rises through {level:.4g} V {len(rises)} times "
                           f"(at {at})")
    if falls:
        raise MeasureError(f"{sweep}: RDY falls back below {level:.4g} V at "
                           f"{v[falls[0] + 1]:.6g} V")
    i = rises[0]
    for name in GATE_INPUTS:
        x = float(w[name][i])
        if (name == comparator) == (x > level):
            state = "high" if x > level else "low"
            raise MeasureError(f"{sweep}: RDY's rise at {v[i + 1]:.6g} V is not {comparator}'s: "
                               f"{name} is {state} ({x:.4g} V) just before it")
    f = (level - rdy[i]) / (rdy[i + 1] - rdy[i])
    return float((io0[i] + f * (io0[i + 1] - io0[i])) / final)


OP_HOLD = 1e-6       # rdy_op: the last 1 us of the run from the operating point ...
OP_RUNNING = 1e-6    # ... where an output under 1 uA means the zero-current point


def rdy_op_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """rdy_op: the macro held at its DC operating point (PD low, VDD steady), then run on from it.
    Over the run's last 1 us: iout_ua, each output's final value, and rdy_pct, the least
    100 V(RDY)/VDD. MeasureError when an output is not flat there (not an operating point), or is
    under 1 uA (the loop's zero-current point, where RDY is not judged)."""
    t = w["time"]
    t_end = float(t[-1])
    finals = []
    for name in OUTPUTS:
        final, flat = final_value(t, w[name], t_end, span=OP_HOLD)
        if final < OP_RUNNING:
            raise MeasureError(f"{name} is {final * 1e9:.3g} nA: the loop sits at its "
                               f"zero-current point, where RDY is not judged")
        if not flat:
            raise MeasureError(f"{name} moves by over {100 * FLAT:g}% in the last "
                               f"{OP_HOLD * 1e6:g} us: not an operating point")
        finals.append(final)
    _, rdy = stretch(t, w["rdy"], t_end - OP_HOLD, t_end)
    _, vdd = stretch(t, w["vdd"], t_end - OP_HOLD, t_end)
    if (vdd < STEADY * vnom).any():
        raise MeasureError(f"VDD under {STEADY:g} of {vnom:g} V in the last "
                           f"{OP_HOLD * 1e6:g} us")
    return {"iout_ua": [f * 1e6 for f in finals],
            "rdy_pct": float(100 * np.min(rdy / vdd))}, []


def trip_figures(wf, wl, vnom) -> tuple[dict, list[Issue]]:
    """trip: the ready detector's trip shares in DC (benches/trip.sp), from its two sweeps of a
    forced copy of the macro at the reference's final NBG and PB.
    - f_share: NBG rising to its final value with PB left to the core (F trips; L and H high).
    - l_share: NBG at its final value, PB falling from VDD to its final value (L trips; F and H
      high: the outputs lagging NBG).
    Each is trip_share: IOUT0 at RDY's rising crossing of vnom/2 over IOUT0 at the sweep's end."""
    return {"f_share": trip_share(wf, vnom, "fo", rising=True, sweep="F sweep"),
            "l_share": trip_share(wl, vnom, "lo", rising=False, sweep="L sweep")}, []


def wake_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """wake: wake_us as the function bench defines it, over every eligible PD-low window that a PD
    fall starts after a PD-high window of at least 5 us. A window that never settles, or whose
    finals are outside 9 to 45 uA, counts its whole length and an issue. No such wake:
    MeasureError."""
    t, pd, vdd = w["time"], w["pd"], w["vdd"]
    outs = [w[name] for name in OUTPUTS]
    wins = windows(t, pd, vdd, vnom)
    highs = [x for x in wins if x.pd_high and x.length >= WAKE_FROM]
    issues: list[Issue] = []
    wakes = []
    for x in wins:
        if x.pd_high or x.length < ELIGIBLE or x.cause != "pd":
            continue
        if not any(abs(h.end - x.start) <= 1e-15 for h in highs):
            continue
        finals, unsettled = window_finals(t, outs, x)
        out_of_range = range_issue(x, finals)
        issues += [i for i in (unsettled, out_of_range) if i is not None]
        if unsettled is None and not out_of_range:
            wakes.append(wake_time(t, pd, outs, x.start, x.end, finals, vnom))
        else:
            wakes.append(x.length)
    if not wakes:
        raise MeasureError("wake: no PD-low window of at least 20 us after a PD-high window of "
                           "at least 5 us")
    return {"wake_us": 1e6 * max(wakes)}, issues


EN_SETTLED = 2e-6    # enable bench: the others' references are their means over the 2 us ...
EN_GUARD = 0.1e-6    # ... that end this long before EN0 falls


def en_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """en: one wake (PD falls once), then EN0 low once and high again with EN1 to EN3 held high.
    glitch_pct = the largest deviation of IO1 to IO3 from their values before EN0 falls, from then
    to the end of the run, in % of each one's own value. off_na = the largest |IO0| over the last
    2 us that end 0.1 us before EN0 rises. rdy_min_pct = RDY's lowest value over the same span as glitch_pct, in %
    of the nominal VDD. off_ns and on_ns: from each EN0 crossing of vnom/2 to the last instant IO0
    is outside 2% of its value before the toggle (off: of zero, on: of that value)."""
    t, level = w["time"], vnom / 2
    pd_falls = crossings(t, w["pd"], level, "fall")
    if pd_falls.size != 1 or crossings(t, w["pd"], level, "rise").size:
        raise MeasureError(f"en: PD must fall once and stay low; it falls {pd_falls.size} times")
    falls, rises = (x[x > pd_falls[0]] for x in (crossings(t, w["en0"], level, "fall"),
                                                 crossings(t, w["en0"], level, "rise")))
    if falls.size != 1 or rises.size != 1 or not rises[0] > falls[0]:
        raise MeasureError(f"en: after PD falls, EN0 must fall once and then rise once; it falls "
                           f"{falls.size} and rises {rises.size} times")
    t_off, t_on = float(falls[0]), float(rises[0])
    start = t_off - EN_GUARD
    if pd_falls[0] > start - EN_SETTLED:
        raise MeasureError("en: EN0 falls too soon after PD")
    refs = [mean_over(t, w[name], start - EN_SETTLED, start) for name in OUTPUTS]
    for name, ref in zip(OUTPUTS, refs):
        if ref <= 0:
            raise MeasureError(f"en: {name} carries no current before EN0 falls ({ref:.4g} A)")
    issues: list[Issue] = []
    glitch = 0.0
    for name, ref in zip(OUTPUTS[1:], refs[1:]):
        _, y = stretch(t, w[name], start, float(t[-1]))
        glitch = max(glitch, float(np.max(np.abs(y / ref - 1))) * 100)
    _, rdy = stretch(t, w["rdy"], start, float(t[-1]))
    if rdy.min() < level:
        issues.append(Issue(start, "RDY fell while an output was switched"))
    _, off = stretch(t, w["io0"], t_on - EN_GUARD - EN_SETTLED, t_on - EN_GUARD)
    tt, y = stretch(t, w["io0"], t_off, t_on - EN_GUARD)
    outside = np.abs(y) > TOL * refs[0]
    off_ns = 0.0 if not outside.any() else float(tt[np.nonzero(outside)[0][-1]] - t_off) * 1e9
    on_ns = settle_time(t, w["io0"], t_on, refs[0]) * 1e9
    return {"glitch_pct": glitch, "off_na": float(np.max(np.abs(off))) * 1e9,
            "rdy_min_pct": float(rdy.min()) / vnom * 100, "off_ns": off_ns, "on_ns": on_ns}, issues


WAKE_MAX = 5e-6             # trim_ends: the wake-up limit
RELEASE_BAND = (0.10, 0.60)  # trim_ends: the kick's release share of final


def trim_ends_figures(w, vnom) -> tuple[dict, list[Issue]]:
    """trim_ends: a start-up on a supply ramp, a wake from PD and a short PD pulse at one code.
    errors counts the function bench's invariants (under 10 nA and RDY low while PD is high, RDY
    never high with an output below half its final, above STARTUP_FLOOR), every eligible window
    settled with finals within 9 to 45 uA, the wake within WAKE_MAX and the kick's release share
    (the outputs' mean where KG rises through vnom/2 after the wake's PD fall, over their finals)
    within RELEASE_BAND. nc2_vds_mv is the cascode's VDS (column vds) over the last 5 us."""
    t, pd, vdd, rdy = w["time"], w["pd"], w["vdd"], w["rdy"]
    outs = [w[name] for name in OUTPUTS]
    level = vnom / 2
    wins = windows(t, pd, vdd, vnom)
    highs = [x for x in wins if x.pd_high and x.length >= WAKE_FROM]
    lows = [x for x in wins if not x.pd_high and x.length >= ELIGIBLE]
    if not highs or not lows:
        raise MeasureError("trim_ends: needs a PD-high window of 5 us and PD-low windows of 20 us")
    issues: list[Issue] = []
    settled, wakes = [], []
    for x in lows:
        finals, unsettled = window_finals(t, outs, x)
        out_of_range = range_issue(x, finals)
        issues += [i for i in (unsettled, out_of_range) if i is not None]
        if unsettled is None:
            settled.append((x, finals))
        if x.cause == "pd" and any(abs(h.end - x.start) <= 1e-15 for h in highs):
            wakes.append((x, finals, unsettled is None and not out_of_range))
    if not wakes:
        raise MeasureError("trim_ends: no wake from a PD-high window of at least 5 us")
    x, finals, good = wakes[0]
    wake = wake_time(t, pd, outs, x.start, x.end, finals, vnom) if good else x.length
    if wake > WAKE_MAX:
        issues.append(Issue(x.start, f"wake of {wake * 1e6:.3f} us"))

    fired, released = kick_edges(t, w["kg"], x.start, level)
    if fired is None or released is None or fired >= x.end or released > x.end:
        share = KICK_NEVER
        issues.append(Issue(x.start, "the kick did not fire and release in the wake"))
    else:
        share = share_at(t, outs, released, finals)
        if not RELEASE_BAND[0] <= share <= RELEASE_BAND[1]:
            issues.append(Issue(x.start, f"kick released at {share:.3f} of final"))

    rdy_frac, found = rdy_judged(t, vdd, rdy, outs, settled, wins, STARTUP_FLOOR)
    issues += found
    off, _, found = off_stretches(t, outs, rdy, highs, level)
    issues += found
    end = float(t[-1])
    finals_all = [f for _, fs in settled for f in fs]
    issues.sort(key=lambda i: i.t)
    return {"errors": len(issues), "wake_us": wake * 1e6, "rdy_frac": rdy_frac,
            "release_share": share, "off_na": off * 1e9,
            "iout_min_ua": min(finals_all, default=0.0) * 1e6,
            "iout_max_ua": max(finals_all, default=0.0) * 1e6,
            "nc2_vds_mv": mean_over(t, w["vds"], end - SPAN, end) * 1e3}, issues
