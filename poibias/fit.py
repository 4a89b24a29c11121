# ================================================================================================
# fit.py   the model's parameters from block runs
# ================================================================================================
"""Parameters of model/poibias.va from block runs.

Settled output current against supply and temperature is fitted by least squares to

    I(V, T) = iout_nom (1 + tc1 dT + tc2 dT^2 + line dV + line_tc dV dT)

with dV = V - vdd_nom and dT = T - temp_nom. The wake is a first-order rise after a delay,

    share(t) = 1 - exp(-(t - t_delay) / tau)      for t > t_delay after PD falls,

placed through the instants at which the output share passes 0.5 and 0.98, so that the model's
wake-up time (to within 2% of final) is the block run's. RDY rises where the model's share passes
rdy_share, which is the fitted rise's share at the instant the block run's RDY rises, so that the
model's RDY delay is the block run's too. Supply current is the outputs, the PD-high current
i_pd and an overhead that scales with the outputs:

    I_VDD = 4 I + i_pd + i_overhead I / iout_nom       (4 i_off + i_pd with PD high)

with i_pd and i_off the means over the last 10 us of PD high and i_overhead the settled supply
current less the outputs and i_pd, all from the blocks' own supply meters and the output meters.
Every input that can't give a trustworthy fit (too few points, a grid that can't tell the terms
apart, a number that is not finite or a current that is not positive, a wake that never gets
there) raises FitError.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

VDD_NOM = 1.2
TEMP_NOM = 27.0

# five terms; two points to spare, so a residual means something
TERMS = 5
MIN_POINTS = TERMS + 2


class FitError(ValueError):
    """Block runs that can't give a fit."""


@dataclass(frozen=True)
class Settled:
    iout_nom: float     # A
    tc1: float          # 1/K
    tc2: float          # 1/K^2
    line: float         # 1/V
    line_tc: float      # 1/(V K)
    residual: float     # largest |fit - run| / run over the fit points

    def current(self, vdd: float, temp: float) -> float:
        dv, dt = vdd - VDD_NOM, temp - TEMP_NOM
        return self.iout_nom * (1 + self.tc1 * dt + self.tc2 * dt * dt + self.line * dv
                                + self.line_tc * dv * dt)


@dataclass(frozen=True)
class Wake:
    t_delay: float      # s
    tau: float          # s

    def share(self, t: float) -> float:
        """The fitted rise at t after PD falls."""
        return 0.0 if t <= self.t_delay else 1.0 - math.exp(-(t - self.t_delay) / self.tau)


@dataclass(frozen=True)
class Supply:
    overhead: float     # A, settled supply current less the outputs, at the run's own point
    i_pd: float         # A, supply current with PD high, less the outputs
    i_off: float        # A, each output with PD high (their mean, at least 0)
    blocks: dict        # block name -> its settled supply current, A (the mirror's less the outputs)


def _finite(name: str, values) -> np.ndarray:
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise FitError(f"{name}: not numbers") from None
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: a value is not finite")
    return array


def fit_settled(points) -> Settled:
    """Fit (vdd V, temp C, current A) points. Needs at least MIN_POINTS, two supplies and three
    temperatures, and positive currents."""
    rows = list(points)
    if len(rows) < MIN_POINTS:
        raise FitError(f"{len(rows)} points; the fit needs at least {MIN_POINTS}")
    if any(len(row) != 3 for row in rows):
        raise FitError("each point must be (vdd, temp, current)")
    data = _finite("points", rows)
    vdd, temp, current = data.T
    if np.any(current <= 0):
        raise FitError("a current is not positive")
    if np.any(vdd <= 0):
        raise FitError("a supply is not positive")
    if len(np.unique(vdd)) < 2 or len(np.unique(temp)) < 3:
        raise FitError("the grid needs two supplies and three temperatures")

    dv, dt = vdd - VDD_NOM, temp - TEMP_NOM
    basis = np.column_stack([np.ones_like(dv), dt, dt * dt, dv, dv * dt])
    coef, _, rank, _ = np.linalg.lstsq(basis, current, rcond=None)
    if rank < TERMS:
        raise FitError(f"the grid fixes {rank} of {TERMS} terms")
    c0 = float(coef[0])
    if c0 <= 0:
        raise FitError(f"fitted current at {VDD_NOM} V, {TEMP_NOM} C is not positive: {c0:.4g} A")
    residual = float(np.max(np.abs(basis @ coef - current) / current))
    return Settled(c0, coef[1] / c0, coef[2] / c0, coef[3] / c0, coef[4] / c0, residual)


CODE_NOM = 18        # the default trim code


def fit_code(currents) -> tuple[float, float]:
    """(k1, k2) of I(code) = I(CODE_NOM) exp(k1 d + k2 d^2), d = code - CODE_NOM, through
    (code, current) points at CODE_NOM and at two other codes, one on each side."""
    rows = list(currents)
    if len(rows) != 3 or any(len(row) != 2 for row in rows):
        raise FitError("the code fit takes three (code, current) points")
    data = _finite("code points", rows)
    codes, values = data.T
    if np.any(values <= 0):
        raise FitError("a current is not positive")
    if sorted(codes)[1] != CODE_NOM or len(np.unique(codes)) != 3:
        raise FitError(f"the code fit needs code {CODE_NOM} between two others")
    nominal = float(values[codes == CODE_NOM][0])
    d = codes[codes != CODE_NOM] - CODE_NOM
    y = np.log(values[codes != CODE_NOM] / nominal)
    k1, k2 = np.linalg.solve(np.column_stack([d, d * d]), y)
    return float(k1), float(k2)


def _crossing(t: np.ndarray, y: np.ndarray, level: float, start: int, rising: bool) -> float:
    """First time at or after sample `start` that y crosses `level` in the given direction,
    interpolated; nan if it never does."""
    above = y[start:] >= level if rising else y[start:] <= level
    hits = np.nonzero(above)[0]
    if hits.size == 0:
        return math.nan
    i = start + int(hits[0])
    if i == 0:
        return float(t[0])
    y0, y1 = y[i - 1], y[i]
    f = 0.0 if y1 == y0 else (level - y0) / (y1 - y0)
    return float(t[i - 1] + f * (t[i] - t[i - 1]))


def fit_wake(t, pd, share, vdd: float) -> Wake:
    """Delay and time constant of a wake: PD falling through vdd/2, then the output share (of
    final) through 0.5 and 0.98. The share must start below 0.5 when PD falls."""
    t = _finite("time", t)
    pd = _finite("pd", pd)
    share = _finite("share", share)
    if not (len(t) == len(pd) == len(share)) or len(t) < 3:
        raise FitError("time, pd and share must be equal and hold at least three samples")
    if np.any(np.diff(t) <= 0):
        raise FitError("time does not strictly increase")
    if not vdd > 0:
        raise FitError("vdd must be positive")

    t_fall = pd_fall(t, pd, vdd)
    start = int(np.searchsorted(t, t_fall))
    if share[min(start, len(share) - 1)] >= 0.5:
        raise FitError("the outputs are already above half of final when PD falls")

    t50 = _crossing(t, share, 0.5, start, rising=True)
    t98 = _crossing(t, share, 0.98, start, rising=True)
    if math.isnan(t50) or math.isnan(t98):
        raise FitError("the outputs never reach 0.98 of final after PD falls")
    tau = (t98 - t50) / math.log(25.0)
    if tau <= 0:
        raise FitError("the share passes 0.98 no later than 0.5")
    t_delay = t50 - t_fall - tau * math.log(2.0)
    if t_delay <= 0:
        raise FitError(f"the wake leads a first-order rise from PD (delay {t_delay:.3g} s)")
    return Wake(t_delay, tau)


# ---- supply current and RDY --------------------------------------------------------------------

SPAN = 5e-6          # settled: the mean of the run's last 5 us
PD_SPAN = 10e-6      # PD high: the mean of the last 10 us before PD falls


def pd_fall(t: np.ndarray, pd: np.ndarray, vdd: float) -> float:
    high = np.nonzero(pd >= vdd / 2)[0]
    if high.size == 0:
        raise FitError("PD is never high, so there is no wake")
    t_fall = _crossing(t, pd, vdd / 2, int(high[0]), rising=False)
    if math.isnan(t_fall):
        raise FitError("PD never falls")
    return t_fall


def mean_between(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    inside = (t >= a) & (t <= b)
    if np.count_nonzero(inside) < 2:
        raise FitError(f"fewer than two samples from {a:.4g} to {b:.4g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _waves(t, pd, named: dict) -> tuple[np.ndarray, np.ndarray, dict]:
    t = _finite("time", t)
    pd = _finite("pd", pd)
    waves = {name: _finite(name, y) for name, y in named.items()}
    if any(len(y) != len(t) for y in (pd, *waves.values())) or len(t) < 3:
        raise FitError("every wave must be as long as time and hold at least three samples")
    if np.any(np.diff(t) <= 0):
        raise FitError("time does not strictly increase")
    return t, pd, waves


def fit_supply(t, pd, blocks: dict, outputs: list, vdd: float) -> Supply:
    """Supply current from each block's own meter (`blocks`, name -> wave, the mirror's named
    "mirror") and the outputs: the PD-high current over the last PD_SPAN before PD falls, and the
    overhead settled over the run's last SPAN, which must start at least 20 us after PD falls."""
    if not vdd > 0:
        raise FitError("vdd must be positive")
    if "mirror" not in blocks or len(outputs) == 0:
        raise FitError("the mirror's meter and the outputs are both needed")
    named = dict(blocks, **{f"output {k}": y for k, y in enumerate(outputs)})
    t, pd, waves = _waves(t, pd, named)
    t_fall = pd_fall(t, pd, vdd)
    start = float(t[np.nonzero(pd >= vdd / 2)[0][0]])
    if t_fall - start < PD_SPAN:
        raise FitError(f"PD is high for {t_fall - start:.3g} s, under {PD_SPAN:g} s")
    end = float(t[-1])
    if end - t_fall < 20e-6:
        raise FitError(f"the run ends {end - t_fall:.3g} s after PD falls, under 20 us")

    total = sum(waves[name] for name in blocks)
    off = [mean_between(t, waves[f"output {k}"], t_fall - PD_SPAN, t_fall)
           for k in range(len(outputs))]
    i_off = max(0.0, float(np.mean(off)))
    i_pd = mean_between(t, total, t_fall - PD_SPAN, t_fall) - len(outputs) * i_off
    delivered = sum(mean_between(t, waves[f"output {k}"], end - SPAN, end)
                    for k in range(len(outputs)))
    settled = {name: mean_between(t, waves[name], end - SPAN, end) for name in blocks}
    settled["mirror"] -= delivered
    overhead = sum(settled.values())
    if i_pd < 0:
        raise FitError(f"the PD-high supply current is negative: {i_pd:.4g} A")
    if overhead <= i_pd:
        raise FitError(f"the settled overhead {overhead:.4g} A is not above the PD current")
    return Supply(overhead, i_pd, i_off, settled)


def rdy_delay(t, pd, rdy, vdd: float) -> float:
    """Time from PD falling through vdd/2 to RDY first rising through vdd/2 after it. RDY must be
    low when PD falls."""
    t, pd, waves = _waves(t, pd, {"rdy": rdy})
    rdy = waves["rdy"]
    t_fall = pd_fall(t, pd, vdd)
    start = int(np.searchsorted(t, t_fall))
    if rdy[min(start, len(rdy) - 1)] >= vdd / 2:
        raise FitError("RDY is already high when PD falls")
    t_rdy = _crossing(t, rdy, vdd / 2, start, rising=True)
    if math.isnan(t_rdy):
        raise FitError("RDY never rises after PD falls")
    return t_rdy - t_fall


def fit_rdy_share(t, pd, rdy, vdd: float, wake: Wake) -> float:
    """The fitted rise's share of final at the block run's RDY delay."""
    share = wake.share(rdy_delay(t, pd, rdy, vdd))
    if not 0.0 < share < 0.999:
        raise FitError(f"RDY rises at a share of {share:.4g} of the fitted rise, out of reach "
                       "of the model's RDY")
    return share
