# ================================================================================================
# test_fit.py   model fits from block runs
# ================================================================================================
import math

import numpy as np
import pytest

from poibias import fit
from poibias.fit import FitError

TRUE = dict(iout_nom=20.5e-6, tc1=5.3e-3, tc2=1.0e-5, line=8.1e-2, line_tc=3.6e-4)
GRID = [(v, t) for v in (1.10, 1.30) for t in (-15.0, 10.0, 45.0, 80.0)]


def current(v, t, p=TRUE):
    dv, dt = v - fit.VDD_NOM, t - fit.TEMP_NOM
    return p["iout_nom"] * (1 + p["tc1"] * dt + p["tc2"] * dt * dt + p["line"] * dv
                            + p["line_tc"] * dv * dt)


def points(p=TRUE):
    return [(v, t, current(v, t, p)) for v, t in GRID]


# ---- settled current ---------------------------------------------------------------------------

def test_settled_known_answer():
    got = fit.fit_settled(points())
    for name, value in TRUE.items():
        assert getattr(got, name) == pytest.approx(value, rel=1e-9)
    assert got.residual < 1e-12
    assert got.current(1.08, -20.0) == pytest.approx(current(1.08, -20.0), rel=1e-9)


def test_settled_sign_of_each_term():
    flipped = dict(TRUE, tc1=-TRUE["tc1"], line=-TRUE["line"])
    got = fit.fit_settled(points(flipped))
    assert got.tc1 == pytest.approx(-TRUE["tc1"], rel=1e-9)
    assert got.line == pytest.approx(-TRUE["line"], rel=1e-9)


def test_settled_residual_reads_a_bad_point():
    data = points()
    v, t, i = data[3]
    data[3] = (v, t, 1.02 * i)
    assert fit.fit_settled(data).residual > 0.005


def test_settled_refuses_too_few_points():
    with pytest.raises(FitError, match="at least"):
        fit.fit_settled(points()[: fit.MIN_POINTS - 1])


def test_settled_refuses_one_supply():
    data = [(1.10, t, current(1.10, t)) for t in (-15.0, 0.0, 10.0, 30.0, 45.0, 60.0, 80.0, 85.0)]
    with pytest.raises(FitError, match="two supplies"):
        fit.fit_settled(data)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -1e-6, 0.0, "20u"])
def test_settled_refuses_garbled_current(bad):
    data = points()
    v, t, _ = data[2]
    data[2] = (v, t, bad)
    with pytest.raises(FitError):
        fit.fit_settled(data)


def test_settled_refuses_short_point():
    data = points()
    data[0] = data[0][:2]
    with pytest.raises(FitError):
        fit.fit_settled(data)


# ---- wake --------------------------------------------------------------------------------------

def wake_wave(t_fall=2e-6, t_delay=0.24e-6, tau=0.31e-6, vdd=1.2):
    t = np.linspace(0, 6e-6, 6001)
    pd = np.where(t < t_fall, vdd, 0.0)
    rise = np.clip(t - t_fall - t_delay, 0, None)
    share = np.where(t > t_fall + t_delay, 1 - np.exp(-rise / tau), 0.0)
    return t, pd, share


def test_wake_known_answer():
    got = fit.fit_wake(*wake_wave(), 1.2)
    assert got.t_delay == pytest.approx(0.24e-6, abs=2e-9)
    assert got.tau == pytest.approx(0.31e-6, abs=2e-9)


def test_wake_scales_with_time_constant():
    slow = fit.fit_wake(*wake_wave(tau=0.62e-6), 1.2)
    assert slow.tau == pytest.approx(0.62e-6, rel=1e-3)


def test_wake_refuses_pd_rising():
    t, pd, share = wake_wave()
    with pytest.raises(FitError, match="never falls"):
        fit.fit_wake(t, 1.2 - pd, share, 1.2)


def test_wake_refuses_a_wake_that_never_ends():
    t, pd, share = wake_wave()
    with pytest.raises(FitError, match="never reach"):
        fit.fit_wake(t, pd, 0.97 * share, 1.2)


def test_wake_refuses_outputs_already_up():
    t, pd, share = wake_wave()
    with pytest.raises(FitError, match="already"):
        fit.fit_wake(t, pd, np.ones_like(share), 1.2)


def test_wake_refuses_garbled_samples():
    t, pd, share = wake_wave()
    bad = share.copy()
    bad[100] = math.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit_wake(t, pd, bad, 1.2)
    with pytest.raises(FitError, match="increase"):
        fit.fit_wake(t[::-1], pd, share, 1.2)
    with pytest.raises(FitError, match="equal"):
        fit.fit_wake(t[:-1], pd, share, 1.2)


# ---- supply current and RDY --------------------------------------------------------------------

def supply_wave(i_pd=40e-9, core=26e-6, kick=1e-6, pd=0.1e-6, rdy=30e-6, iout=20e-6,
                i_off=0.5e-9, vdd=1.2):
    """PD high to 30 us, then each block steps to its settled current 2 us after PD falls."""
    t = np.linspace(0, 55e-6, 5501)
    pd_wave = np.where(t < 30e-6, vdd, 0.0)
    up = (t > 32e-6).astype(float)
    output = iout * up + i_off * (1 - up)
    blocks = {"core": i_pd / 2 + core * up, "kick": kick * up, "pd": i_pd / 2 + pd * up,
              "mirror": 4 * output, "rdy": rdy * up}
    outputs = [output] * 4
    return t, pd_wave, blocks, outputs


def test_supply_known_answer():
    got = fit.fit_supply(*supply_wave(), 1.2)
    assert got.i_pd == pytest.approx(40e-9, rel=1e-9)
    assert got.i_off == pytest.approx(0.5e-9, rel=1e-9)
    assert got.overhead == pytest.approx(40e-9 + 26e-6 + 1e-6 + 0.1e-6 + 30e-6, rel=1e-9)
    assert got.blocks["core"] == pytest.approx(26.02e-6, rel=1e-9)
    assert got.blocks["rdy"] == pytest.approx(30e-6, rel=1e-9)
    assert got.blocks["mirror"] == pytest.approx(0.0, abs=1e-15)


def test_supply_tells_the_blocks_apart():
    t, pd, blocks, outputs = supply_wave()
    swapped = dict(blocks, kick=blocks["rdy"], rdy=blocks["kick"])
    got = fit.fit_supply(t, pd, swapped, outputs, 1.2)
    assert got.blocks["kick"] == pytest.approx(30e-6, rel=1e-9)
    assert got.blocks["rdy"] == pytest.approx(1e-6, rel=1e-9)


def test_supply_refuses_pd_rising():
    t, pd, blocks, outputs = supply_wave()
    with pytest.raises(FitError, match="never falls|under"):
        fit.fit_supply(t, 1.2 - pd, blocks, outputs, 1.2)


def test_supply_refuses_a_short_run_and_short_pd():
    t, pd, blocks, outputs = supply_wave()
    keep = t < 45e-6
    with pytest.raises(FitError, match="20 us"):
        fit.fit_supply(t[keep], pd[keep], {k: v[keep] for k, v in blocks.items()},
                       [o[keep] for o in outputs], 1.2)
    late = t >= 25e-6
    with pytest.raises(FitError, match="PD is high for"):
        fit.fit_supply(t[late], pd[late], {k: v[late] for k, v in blocks.items()},
                       [o[late] for o in outputs], 1.2)


def test_supply_refuses_garbled_or_missing_meters():
    t, pd, blocks, outputs = supply_wave()
    bad = dict(blocks, core=blocks["core"].copy())
    bad["core"][5000] = math.nan
    with pytest.raises(FitError, match="not finite"):
        fit.fit_supply(t, pd, bad, outputs, 1.2)
    with pytest.raises(FitError, match="mirror"):
        fit.fit_supply(t, pd, {k: v for k, v in blocks.items() if k != "mirror"}, outputs, 1.2)
    with pytest.raises(FitError, match="as long as time"):
        fit.fit_supply(t, pd, dict(blocks, kick=blocks["kick"][:-1]), outputs, 1.2)
    with pytest.raises(FitError, match="negative"):
        fit.fit_supply(t, pd, dict(blocks, pd=blocks["pd"] - 1e-6), outputs, 1.2)


def rdy_wave(t_rdy=1.3e-6, vdd=1.2):
    t, pd, _ = wake_wave()
    rdy = np.where(t > 2e-6 + t_rdy, vdd, 0.0)
    return t, pd, rdy


def test_rdy_known_answer():
    t, pd, rdy = rdy_wave()
    assert fit.rdy_delay(t, pd, rdy, 1.2) == pytest.approx(1.3e-6, abs=2e-9)
    wake = fit.Wake(0.24e-6, 0.31e-6)
    share = fit.fit_rdy_share(t, pd, rdy, 1.2, wake)
    assert share == pytest.approx(1 - math.exp(-(1.3e-6 - 0.24e-6) / 0.31e-6), abs=1e-3)


def test_rdy_refuses_swapped_and_missing_edges():
    t, pd, rdy = rdy_wave()
    with pytest.raises(FitError, match="already high"):
        fit.rdy_delay(t, pd, 1.2 - rdy, 1.2)
    with pytest.raises(FitError, match="never rises"):
        fit.rdy_delay(t, pd, np.zeros_like(rdy), 1.2)
    with pytest.raises(FitError, match="never falls"):
        fit.rdy_delay(t, 1.2 - pd, rdy, 1.2)


def test_rdy_share_refuses_a_rise_out_of_reach():
    t, pd, rdy = rdy_wave(t_rdy=0.1e-6)
    with pytest.raises(FitError, match="out of reach"):
        fit.fit_rdy_share(t, pd, rdy, 1.2, fit.Wake(0.24e-6, 0.31e-6))


# ---- trim code ---------------------------------------------------------------------------------

def test_code_known_answer():
    law = lambda c: 20e-6 * math.exp(0.012 * (c - 18) - 2e-4 * (c - 18) ** 2)
    k1, k2 = fit.fit_code([(c, law(c)) for c in (0, 18, 31)])
    assert k1 == pytest.approx(0.012, rel=1e-9)
    assert k2 == pytest.approx(-2e-4, rel=1e-9)


def test_code_refuses_a_missing_default():
    with pytest.raises(FitError, match="code 18 between two others"):
        fit.fit_code([(0, 15e-6), (17, 20e-6), (31, 26e-6)])


def test_code_refuses_a_garbled_current():
    with pytest.raises(FitError):
        fit.fit_code([(0, 15e-6), (18, math.nan), (31, 26e-6)])
    with pytest.raises(FitError, match="not positive"):
        fit.fit_code([(0, 15e-6), (18, 0.0), (31, 26e-6)])
