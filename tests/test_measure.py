# ================================================================================================
# test_measure.py   known-answer and failing cases of the measures
# ================================================================================================
"""Measures: known-answer waveforms, swapped edges, empty windows and failing runs."""

import math

import numpy as np
import pytest

from poibias import measure
from poibias.measure import MeasureError
from poibias.wave import read_wave

US = 1e-6
VNOM = 1.2
DT = 10e-9          # the synthetic grid near edges: the tolerance of a time figure
FLOOR = 0.3         # RDY floor given to the function figures


# ---- edges and values ------------------------------------------------------------------

def test_crossings_interpolate_and_sort_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert np.allclose(measure.crossings(t, y, 0.25, "rise"), [0.25, 3.25])
    assert np.allclose(measure.crossings(t, y, 0.25, "fall"), [2.75])
    assert np.allclose(measure.crossings(t, y, 0.25), [0.25, 2.75, 3.25])
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(t, y, 0.25, "up")


def test_final_value_is_the_time_weighted_mean_of_the_last_span():
    t = np.array([0.0, 4e-6, 5e-6, 10e-6])
    y = np.array([0.0, 0.0, 20e-6, 20e-6])
    final, flat = measure.final_value(t, y, 10e-6)          # last 5 us: 5 to 10 us
    assert final == pytest.approx(20e-6) and flat
    final, flat = measure.final_value(t, y, 10e-6, span=6e-6)   # 4 to 10 us, with the ramp
    assert final == pytest.approx(20e-6 * 5.5 / 6) and not flat


def test_flatness_is_within_two_per_mille():
    t = np.linspace(0, 5e-6, 51)
    ok = measure.final_value(t, 20e-6 * (1 + 0.0019 * t / 5e-6), 5e-6)[1]
    bad = measure.final_value(t, 20e-6 * (1 + 0.0021 * t / 5e-6), 5e-6)[1]
    assert ok and not bad


@pytest.mark.parametrize("a, b, message", [
    (3e-6, 3e-6, "empty measuring window"),
    (4e-6, 2e-6, "empty measuring window"),
    (-1e-6, 2e-6, "lies outside the run"),
    (1e-6, 6e-6, "lies outside the run"),
])
def test_empty_or_outside_window_is_an_error(a, b, message):
    t = np.linspace(0, 5e-6, 6)
    with pytest.raises(MeasureError, match=message):
        measure.mean_over(t, t, a, b)


def test_final_value_needs_five_us():
    t = np.linspace(0, 4e-6, 5)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.final_value(t, np.ones_like(t), 4e-6)


# ---- wake-up: known answer and swapped edges --------------------------------------------------

@pytest.mark.parametrize("tau", [0.2 * US, 0.5 * US, 1.0 * US])
def test_first_order_step_settles_in_tau_ln50(step, tau):
    w, t_fall = step(tau=tau)
    t = w["time"]
    final, flat = measure.final_value(t, w["io0"], t[-1])
    assert flat
    got = measure.wake_time(t, w["pd"], [w["io0"]], t_fall, t[-1], [final], VNOM)
    assert got == pytest.approx(tau * math.log(50), abs=DT)


def test_settle_time_edges():
    t = np.linspace(0, 10e-6, 101)
    assert measure.settle_time(t, np.full_like(t, 1.0), 0.0, 1.0) == 0.0
    assert measure.settle_time(t, np.full_like(t, 1.0), 2e-6, 0.5) == pytest.approx(8e-6)
    y = np.where(t < 5e-6, 2.0, 1.0)                      # enters the band between 4.9 and 5 us
    assert measure.settle_time(t, y, 1e-6, 1.0) == pytest.approx(5e-6 - 0.1e-6 * 0.02 - 1e-6)


def test_rising_pd_where_a_fall_is_expected_is_an_error(step):
    w, t_rise = step(rising=True)
    t = w["time"]
    with pytest.raises(MeasureError, match="expected a falling edge .* found a rising one"):
        measure.wake_time(t, w["pd"], [w["io0"]], t_rise, t[-1], [20e-6], VNOM)
    with pytest.raises(MeasureError, match="expected a falling edge"):
        measure.rdy_time(t, w["pd"], w["pd"], t_rise, t[-1], VNOM)


def test_falling_pd_where_a_rise_is_expected_is_an_error(step):
    w, t_fall = step()
    with pytest.raises(MeasureError, match="expected a rising edge .* found a falling one"):
        measure.require_edge(w["time"], w["pd"], t_fall, VNOM / 2, "rise")


def test_no_edge_at_the_given_time_is_an_error(step):
    w, t_fall = step()
    with pytest.raises(MeasureError, match="no edge"):
        measure.wake_time(w["time"], w["pd"], [w["io0"]], t_fall + 5 * US, w["time"][-1],
                          [20e-6], VNOM)


def test_rdy_time_is_the_last_instant_rdy_is_low(step):
    w, t_fall = step()
    t = w["time"]
    rdy = np.where((t > t_fall + 0.3 * US) & (t < t_fall + 0.6 * US), VNOM, 0.0)
    rdy = np.where(t > t_fall + 1.5 * US, VNOM, rdy)      # high, low again, then high for good
    got, low_at_end = measure.rdy_time(t, w["pd"], rdy, t_fall, t[-1], VNOM)
    assert not low_at_end and got == pytest.approx(1.5 * US, abs=DT)
    rdy = np.where(t > t_fall + 0.3 * US, VNOM, 0.0)
    rdy = np.where(t > t_fall + 3 * US, 0.0, rdy)         # rises early and falls back
    got, low_at_end = measure.rdy_time(t, w["pd"], rdy, t_fall, t[-1], VNOM)
    assert low_at_end and got == pytest.approx(t[-1] - t_fall)


# ---- windows -------------------------------------------------------------------------------

def test_windows_of_the_sequence(sequence):
    w, ev = sequence()
    wins = measure.windows(w["time"], w["pd"], w["vdd"], VNOM)
    highs = [x for x in wins if x.pd_high]
    lows = [x for x in wins if not x.pd_high]
    assert highs[0].cause == "vdd" and highs[0].start == pytest.approx(measure.STEADY * 10 * US)
    assert highs[0].end == pytest.approx(ev["wake1"])
    assert [round(x.length / US) for x in highs if x.length > 5 * US] == [40, 20, 20]
    assert [x.cause for x in lows].count("vdd") == 3                   # three power-ups
    eligible = [x for x in lows if x.length >= 20 * US]
    assert [x.cause for x in eligible] == ["pd"] * 6 + ["vdd"] * 3
    assert eligible[0].start == pytest.approx(ev["wake1"], abs=1e-15)
    assert all(a.end <= b.start for a, b in zip(wins, wins[1:]))


# ---- the function bench -------------------------------------------------------------------

def test_clean_sequence_has_no_error_and_known_figures(sequence):
    w, _ = sequence()
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    assert issues == [] and fig["errors"] == 0
    assert fig["wake_us"] == pytest.approx(0.5 * math.log(50), abs=DT / US)
    assert fig["rdy_us"] == pytest.approx(0.5 * math.log(5), abs=DT / US)
    assert fig["rdy_frac"] == pytest.approx(0.8, abs=0.005)
    assert fig["off_na"] == pytest.approx(0.5, abs=1e-3)
    assert fig["off_rdy_pct"] == pytest.approx(100 * 1e-3 / VNOM)
    assert fig["pd_ivdd_na"] == pytest.approx(22.0, abs=1e-3)
    assert list(fig) == ["errors", "wake_us", "rdy_us", "rdy_frac", "off_na", "off_rdy_pct",
                         "pd_ivdd_na"]


@pytest.mark.parametrize("share", [0.6, 0.7, 0.9])
def test_rdy_rising_at_a_known_share_gives_that_rdy_frac(sequence, share):
    fig, issues = measure.function_figures(sequence(rdy_at=share)[0], VNOM, FLOOR)
    assert fig["rdy_frac"] == pytest.approx(share, abs=0.005) and fig["errors"] == 0


def test_rdy_early_is_an_error_once_per_window(sequence):
    fig, issues = measure.function_figures(sequence(rdy_at=0.3)[0], VNOM, FLOOR)
    assert fig["rdy_frac"] == pytest.approx(0.3, abs=0.01)
    early = [i for i in issues if "RDY high at" in i.kind]
    assert len(early) == fig["errors"] == 9
    assert len({i.t for i in early}) == 9


def test_rdy_high_in_overshoot_only_is_an_error_and_counts_the_window(sequence):
    # The issue case: RDY rises during the overshoot and is low again at the settled end.
    w, ev = sequence(rdy_fallback=True)
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    assert fig["errors"] == 1 and "RDY not high once settled" in issues[0].kind
    assert issues[0].t == pytest.approx(ev["wake1"])
    assert fig["rdy_us"] == pytest.approx((ev["wake1_end"] - ev["wake1"]) / US, abs=1e-6)


@pytest.mark.parametrize("early, errors", [(20e-9, 0), (1 * US, 1)])
def test_rdy_falling_just_before_a_pd_rise_is_not_judged(sequence, early, errors):
    # RDY follows PD through the input buffer: a fall within PD_GUARD of the PD crossing that
    # ends the window is not "RDY low at the window's end"; a fall 1 us before it is.
    w, ev = sequence()
    t = w["time"]
    w["rdy"] = np.where((t >= ev["wake1_end"] - early) & (t < ev["wake1_end"]), 1e-3, w["rdy"])
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    assert fig["errors"] == errors
    if errors:
        assert "RDY not high once settled" in issues[0].kind
        assert fig["rdy_us"] == pytest.approx((ev["wake1_end"] - ev["wake1"]) / US, abs=1e-6)
    else:
        assert fig["rdy_us"] == pytest.approx(0.5 * math.log(5), abs=DT / US)


def test_window_that_never_settles_counts_its_length_and_an_error(sequence):
    w, ev = sequence(slow_wake1=True)
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    kinds = [i.kind for i in issues]
    assert any(k.startswith("never settles") for k in kinds)
    assert fig["errors"] == len(issues) >= 1
    assert fig["wake_us"] == pytest.approx((ev["wake1_end"] - ev["wake1"]) / US, abs=1e-6)


def test_outputs_that_never_start_still_give_seven_failing_figures(sequence):
    fig, issues = measure.function_figures(sequence(dead=True)[0], VNOM, FLOOR)
    assert len(fig) == 7 and all(math.isfinite(v) for v in fig.values())
    assert fig["errors"] >= 10
    assert fig["wake_us"] >= 20 and fig["rdy_us"] >= 20 and fig["rdy_frac"] == 0
    kinds = " / ".join(i.kind for i in issues)
    assert "final outside 9 to 45 uA" in kinds and "RDY never high" in kinds


def test_output_on_while_pd_high_is_an_error_per_window(sequence):
    fig, issues = measure.function_figures(sequence(leak=20e-9)[0], VNOM, FLOOR)
    assert fig["off_na"] == pytest.approx(20, abs=0.01)
    assert fig["errors"] == 3 and all("while PD is high" in i.kind for i in issues)


def test_rdy_high_while_pd_high_is_an_error(sequence):
    w, _ = sequence()
    t = w["time"]
    w["rdy"] = np.where((t > 85 * US) & (t < 86 * US), VNOM, w["rdy"])
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    # two invariants broken in that window: RDY high in PD, and RDY high with the outputs off
    assert fig["errors"] == 2 and fig["off_rdy_pct"] == pytest.approx(100)
    kinds = sorted(i.kind for i in issues)
    assert kinds[0] == "RDY at 1.200 V while PD is high"
    assert kinds[1].startswith("RDY high at 85.0") and "an output at 0.000 of" in kinds[1]
    assert issues[0].t == issues[1].t == pytest.approx(80 * US, abs=0.01 * US)
    assert fig["rdy_frac"] == pytest.approx(0, abs=1e-4)


def _sag(sequence, rdy_level):
    """The clean sequence with the 0.6 V brown-out's bottom rewritten: RDY at rdy_level, the
    outputs at 0.3 of final, for 2 us in the middle of the 10 us at 0.6 V."""
    w, _ = sequence()
    t, vdd = w["time"], w["vdd"]
    bottom = np.nonzero((np.abs(vdd - 0.6) < 1e-9) & (t > 100 * US) & (t < 600 * US))[0]
    mid = float(np.median(t[bottom]))          # inside the 10 us plateau
    inside = (t > mid - 1 * US) & (t < mid + 1 * US)
    w["rdy"] = np.where(inside, rdy_level, w["rdy"])
    for k in range(4):
        w[f"io{k}"] = np.where(inside, 0.3 * w[f"io{k}"][-1], w[f"io{k}"])
    return w


@pytest.mark.parametrize("floor, errors", [(0.5, 1), (0.7, 0)])
def test_rdy_above_half_of_vdd_counts_only_above_the_floor(sequence, floor, errors):
    # RDY at 0.45 V with VDD at 0.6 V: above VDD(t)/2 yet below vnom/2 = 0.6 V. With an output at
    # 0.3 of final it is early where VDD (0.6 V) is at or above the floor, and not judged below it.
    fig, issues = measure.function_figures(_sag(sequence, 0.45), VNOM, floor)
    assert fig["errors"] == errors
    if errors:
        assert "RDY high at" in issues[0].kind and fig["rdy_frac"] < 0.5
    else:
        assert fig["rdy_frac"] == pytest.approx(0.8, abs=0.005)


def test_rdy_below_half_of_vdd_is_low_in_a_sag(sequence):
    fig, _ = measure.function_figures(_sag(sequence, 0.25), VNOM, 0.5)
    assert fig["errors"] == 0


def test_rdy_floor_is_the_lowest_vdd_of_the_low_run():
    v = np.linspace(1.2, 0.05, 231)
    rdy = np.where(v > 0.8, v, 0.001)                   # high while the core runs, then low
    rdy = np.where(v < 0.2, v, rdy)                     # follows VDD below 0.2 V
    got = measure.rdy_floor({"vsweep": v, "rdysweep": rdy})
    assert got == pytest.approx(v[v >= 0.2][-1])
    flat = measure.rdy_floor({"vsweep": v, "rdysweep": np.full_like(v, 1e-4)})
    assert flat == pytest.approx(0.05)
    # a transient sweep may repeat a point at a breakpoint
    twice = np.insert(v, 10, v[10])
    assert measure.rdy_floor({"vsweep": twice, "rdysweep": np.full_like(twice, 1e-4)}) == flat


@pytest.mark.parametrize("v, rdy, message", [
    ([1.2], [0.0], "need a sweep"),
    ([0.5, 1.0, 0.05], [0.0, 0.0, 0.0], "does not fall"),
    ([1.2, 0.6, 0.3], [1.2, 0.0, 0.0], "stops at 0.3 V"),
    ([1.2, 0.05], [1.2, 0.05], "never below"),
])
def test_rdy_floor_failures(v, rdy, message):
    with pytest.raises(MeasureError, match=message):
        measure.rdy_floor({"vsweep": np.array(v), "rdysweep": np.array(rdy)})


def _short(step, t_fall, end, tau=0.5 * US):
    w, t_cross = step(t_fall=t_fall, end=end, tau=tau)
    for k in (1, 2, 3):
        w[f"io{k}"] = w["io0"]
    t = w["time"]
    w["rdy"] = np.where(t > t_cross + 1 * US, VNOM, 0.0)
    w["ivdd"] = np.full_like(t, 1e-8)
    return w


def test_no_wake_to_measure_is_an_error_with_a_failing_value(step):
    w = _short(step, t_fall=40 * US, end=50 * US)      # the PD-low window is 10 us: not eligible
    fig, issues = measure.function_figures(w, VNOM, FLOOR)
    kinds = " / ".join(i.kind for i in issues)
    assert "no wake to measure" in kinds and "no settled window" in kinds
    assert fig["errors"] == 2 and fig["rdy_frac"] == 0
    assert fig["wake_us"] == pytest.approx(10 - 0.001, abs=1e-6)


def test_no_off_window_is_an_error(step):
    w = _short(step, t_fall=3 * US, end=40 * US)       # PD high 3 us only
    with pytest.raises(MeasureError, match="no PD-high window of at least 5 us"):
        measure.function_figures(w, VNOM, FLOOR)


def test_short_first_pd_high_window_is_an_error(step):
    w = _short(step, t_fall=20 * US, end=50 * US)
    with pytest.raises(MeasureError, match="shorter than 30 us"):
        measure.function_figures(w, VNOM, FLOOR)


# ---- the other benches ----------------------------------------------------------------------

def _bias(tail=0.0):
    t = np.linspace(0, 40 * US, 401)
    x = 1 - np.exp(-t / US) + tail * (t - 35 * US).clip(0) / (5 * US)
    w = {"time": t, "vdd": np.full_like(t, VNOM)}
    for k, f in enumerate((20.0e-6, 20.2e-6, 19.8e-6, 20.1e-6)):
        w[f"io{k}"] = f * x
    w["ivdd"] = sum(w[f"io{k}"] for k in range(4)) + 40e-6 * x
    return w


def test_bias_figures():
    fig, issues = measure.bias_figures(_bias())
    assert issues == [] and fig["settled"] == 1
    assert fig["iout_ua"] == pytest.approx([20.0, 20.2, 19.8, 20.1], rel=1e-6)
    assert fig["ovh_ua"] == pytest.approx(40.0, rel=1e-6)
    assert fig["pair_pct"] == pytest.approx(100 * (20.0 - 20.1) / 20.05, rel=1e-6)
    assert fig["pair_pct"] < 0


def test_bias_not_settled_still_prints_and_says_so():
    fig, issues = measure.bias_figures(_bias(tail=0.01))
    assert fig["settled"] == 0 and len(issues) == 4
    assert fig["iout_ua"][0] == pytest.approx(20.0 * 1.005, rel=1e-4)


def test_bias_without_output_current_is_an_error():
    w = _bias()
    w["io0"] = w["io3"] = np.zeros_like(w["time"])
    with pytest.raises(MeasureError, match="pair_pct undefined"):
        measure.bias_figures(w)


def _line(levels=(1.08, 1.2, 1.32), hold=30 * US, ramp=1 * US):
    bt, bv = [0.0], [levels[0]]
    for v in levels[1:]:
        bt += [bt[-1] + hold, bt[-1] + hold + ramp]
        bv += [bv[-1], v]
    bt.append(bt[-1] + hold)
    bv.append(bv[-1])
    t = np.arange(0, bt[-1] + 1e-12, 50e-9)
    vdd = np.interp(t, bt, bv)
    w = {"time": t, "vdd": vdd}
    for k in range(4):
        w[f"io{k}"] = 20e-6 * (1 + (k + 1) * 0.1 * (vdd - 1.2))
    return w


def test_line_change_is_known():
    fig, _ = measure.line_figures(_line())
    assert fig["change_pct"] == pytest.approx([100 * (k + 1) * 0.1 * 0.24 for k in range(4)])


def test_line_needs_exactly_three_plateaus():
    with pytest.raises(MeasureError, match="need exactly 3 VDD plateaus .* found 4"):
        measure.line_figures(_line(levels=(1.08, 1.2, 1.26, 1.32)))
    with pytest.raises(MeasureError, match="found 2"):
        measure.line_figures(_line(levels=(1.08, 1.32)))
    with pytest.raises(MeasureError, match="not rising"):
        measure.line_figures(_line(levels=(1.32, 1.2, 1.08)))


def test_line_output_not_flat_is_an_error():
    w = _line()
    w["io2"] = w["io2"] * (1 + 0.01 * np.sin(w["time"] / US))
    with pytest.raises(MeasureError, match="io2 not flat"):
        measure.line_figures(w)


def _startup(end=100 * US, rdy_vdd=0.9 * VNOM):
    """A 10 us ramp with PD low (a power-up window, outputs following VDD on the ramp), then PD
    high from 50 to 60 us (a wake window after it, in which io2 comes back at half its value).
    RDY follows VDD while PD is low, from VDD = rdy_vdd up and below 0.04 V, and from 1 us after
    the wake."""
    t = np.arange(0, end + 1e-12, 20e-9)
    vdd = np.interp(t, [0, 10 * US, end], [0, VNOM, VNOM])
    pd = np.interp(t, [0, 50 * US, 50.002 * US, 60 * US, 60.002 * US, end],
                   [0, 0, VNOM, VNOM, 0, 0])
    low = pd < VNOM / 2
    high = low & ((vdd >= rdy_vdd) | (vdd < 0.04)) & ((t < 50 * US) | (t > 61 * US))
    w = {"time": t, "vdd": vdd, "pd": pd, "rdy": np.where(high, vdd, 1e-3)}
    for k, f in enumerate((20.0e-6, 20.2e-6, 19.8e-6, 20.1e-6)):
        f = np.where((k == 2) & (t > 55 * US), f / 2, f)
        w[f"io{k}"] = np.where(low, f * vdd / VNOM, 0.0)
    return w


def test_startup_least_final():
    fig, issues = measure.startup_figures(_startup(), VNOM)
    assert issues == [] and fig["iout_min_ua"] == pytest.approx(19.8 / 2, rel=1e-6)


def test_startup_rdy_share_on_the_ramp():
    # RDY rises at 0.9 of VDD on the ramp, where the outputs are at 0.9 of final; RDY following
    # VDD below the floor is not judged.
    fig, issues = measure.startup_figures(_startup(), VNOM)
    assert fig["rdy_frac"] == pytest.approx(0.9, abs=0.003)


def test_startup_rdy_early_is_an_issue():
    fig, issues = measure.startup_figures(_startup(rdy_vdd=0.3), VNOM)
    assert fig["rdy_frac"] == pytest.approx(0.25, abs=0.003)
    assert len(issues) == 1 and "RDY high at" in issues[0].kind


def test_startup_without_window_prints_zero():
    fig, issues = measure.startup_figures(_startup(end=25 * US), VNOM)
    assert fig["iout_min_ua"] == 0 and fig["rdy_frac"] == 0
    assert "no PD-low window" in issues[0].kind


def _kick(fire=True, release=True, pd_falls=1):
    """A kick run: PD falls at 15 us; KG falls 50 ns later and rises through VDD/2 at 15.5 us; the
    outputs ramp from 0 at 15 us to their finals at 16 us, so the kick releases at half of final."""
    t = np.arange(0, 40 * US + 1e-12, 10e-9)
    pd_pts = [(0, VNOM), (15 * US, VNOM), (15.002 * US, 0), (40 * US, 0)]
    if pd_falls == 2:
        pd_pts = [(0, VNOM), (15 * US, VNOM), (15.002 * US, 0), (20 * US, 0), (20.002 * US, VNOM),
                  (25 * US, VNOM), (25.002 * US, 0), (40 * US, 0)]
    kg_pts = [(0, VNOM), (15.04 * US, VNOM), (15.06 * US, 0)]
    kg_pts += [(15.49 * US, 0), (15.51 * US, VNOM), (40 * US, VNOM)] if release else [(40 * US, 0)]
    kg = np.interp(t, *zip(*kg_pts)) if fire else np.full_like(t, VNOM)
    w = {"time": t, "pd": np.interp(t, *zip(*pd_pts)), "kg": kg,
         "ik": np.where(t > 20 * US, -3e-9, 5e-6)}
    ramp = np.clip((t - 15 * US) / US, 0.0, 1.0)
    for k in range(4):
        w[f"io{k}"] = (19e-6 + k * 1e-6) * ramp
    return w


def test_kick_leak_and_release_share():
    fig, issues = measure.kick_figures(_kick(), VNOM)
    assert issues == []
    assert fig["leak_na"] == pytest.approx(3.0)
    assert fig["release_share"] == pytest.approx(0.5, abs=1e-3)


def test_kick_never_releasing_prints_the_fail_value():
    fig, issues = measure.kick_figures(_kick(release=False), VNOM)
    assert fig["release_share"] == measure.KICK_NEVER and "never released" in issues[0].kind


@pytest.mark.parametrize("case, message", [({"fire": False}, "does not fire"),
                                           ({"pd_falls": 2}, "PD must fall once")])
def test_kick_without_one_wake_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        measure.kick_figures(_kick(**case), VNOM)


def test_gm_deviation(cases):
    fig, _ = measure.gm_figures(read_wave(cases / "gm.dat"))
    assert fig["dev_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("name, message", [
    ("gm_no27.dat", "0 rows at 27 C"),
    ("gm_no85.dat", "0 rows at 85 C"),
    ("gm_negative.dat", "not positive at 85 C"),
])
def test_gm_bad_table_is_an_error(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        measure.gm_figures(read_wave(cases / name))


# ---- trip: the ready detector's DC trip shares -------------------------------------------------

def _trip(rising=True, share=0.85, final=20e-6, n=401, comparator="fo"):
    """A DC sweep of the forced copy on a known model: the sweep's progress s runs 0 to 1 over n
    points (NBG 0 to 0.4 V rising, PB 1.2 to 0.6 V falling), IOUT0 = final s, RDY a linear ramp
    1% of s wide through VNOM/2 at s = share (so the interpolated share is exact), the tripping
    comparator's output equal to RDY, the other gate inputs high throughout."""
    s = np.linspace(0.0, 1.0, n)
    rdy = VNOM * np.clip((s - share) / 0.01 + 0.5, 0.0, 1.0)
    w = {"v-sweep": 0.4 * s if rising else 1.2 - 0.6 * s, "rdy": rdy, "io0": final * s,
         "io0ref": np.full(n, final * 1.002)}
    for name in measure.GATE_INPUTS:
        w[name] = rdy.copy() if name == comparator else np.full(n, VNOM)
    return w


@pytest.mark.parametrize("f, l", [(0.8583, 0.9109), (0.85, 0.45)])    # 0.45: L at quarter scale
def test_trip_shares_are_known(f, l):
    fig, issues = measure.trip_figures(_trip(share=f), _trip(False, l, comparator="lo"), VNOM)
    assert issues == [] and list(fig) == ["f_share", "l_share"]
    assert fig["f_share"] == pytest.approx(f, abs=1e-9)
    assert fig["l_share"] == pytest.approx(l, abs=1e-9)


def test_trip_interpolates_iout0_at_rdys_fraction():
    w = _trip(n=5)                                      # s = 0, 0.25, 0.5, 0.75, 1
    w["rdy"] = np.array([0.0, 0.0, 0.3, 1.2, 1.2])      # crosses 0.6 one third of the way
    w["fo"] = w["rdy"].copy()
    assert measure.trip_share(w, VNOM, "fo", True) == pytest.approx((0.5 + 0.25 / 3))


def _rdy(w, values):
    w["rdy"] = np.asarray(values, dtype=float)
    return w


@pytest.mark.parametrize("change, message", [
    (lambda w: _rdy(w, np.zeros(401)), "RDY never crosses 0.6 V"),
    (lambda w: _rdy(w, np.where((np.arange(401) > 100) & (np.arange(401) < 120), VNOM, 0)
                    + np.where(np.arange(401) > 340, VNOM, 0)), "rises through 0.6 V 2 times"),
    (lambda w: _rdy(w, np.where((np.arange(401) > 340) & (np.arange(401) < 390), VNOM, 0)),
     "falls back below 0.6 V"),
    (lambda w: _rdy(w, np.full(401, VNOM)), "RDY is high"),
    (lambda w: w.update({"io0": -w["io0"]}) or w, "not positive"),
    (lambda w: w.update({"io0ref": w["io0ref"] * 1.02}) or w, "reference's final IOUT0"),
    (lambda w: w.update({"v-sweep": w["v-sweep"][::-1].copy()}) or w, "does not rise at point 1"),
    (lambda w: w.update({"v-sweep": w["v-sweep"][:1], "rdy": w["rdy"][:1]}) or w, "1 point"),
    (lambda w: w.update({"lo": np.where(np.arange(401) > 345, VNOM, 0.0)}) or w,
     "not fo's: lo is low"),
    (lambda w: w.update({"fo": np.full(401, VNOM)}) or w, "not fo's: fo is high"),
])
def test_trip_failures_are_errors(change, message):
    with pytest.raises(MeasureError, match=message):
        measure.trip_share(change(_trip()), VNOM, "fo", True, sweep="F sweep")


def test_trip_l_sweep_must_fall_and_be_ls():
    with pytest.raises(MeasureError, match="L sweep: the swept voltage does not fall"):
        measure.trip_figures(_trip(), _trip(True, comparator="lo"), VNOM)
    with pytest.raises(MeasureError, match="L sweep: RDY's rise at .* is not lo's: fo is low"):
        measure.trip_figures(_trip(), _trip(False, comparator="fo"), VNOM)


# ---- wake of the drawn macro -------------------------------------------------------------------

def _wake(step, tau, final=20e-6):
    w, t_cross = step(t_fall=20 * US, end=50 * US, tau=tau, final=final)
    for k in (1, 2, 3):
        w[f"io{k}"] = w["io0"]
    return w, t_cross


@pytest.mark.parametrize("tau", [0.3 * US, 0.6 * US])
def test_wake_known_answer(step, tau):
    w, _ = _wake(step, tau)
    fig, issues = measure.wake_figures(w, VNOM)
    assert not issues
    assert fig["wake_us"] == pytest.approx(tau * math.log(50) / US, rel=2e-3)


def test_wake_takes_the_slowest_output(step):
    w, _ = _wake(step, 0.3 * US)
    slow, _ = _wake(step, 0.6 * US)
    w["io2"] = slow["io0"]
    fig, _ = measure.wake_figures(w, VNOM)
    assert fig["wake_us"] == pytest.approx(0.6 * math.log(50), rel=2e-3)


def test_wake_from_rising_pd_is_an_error(step):
    w, _ = step(t_fall=20 * US, end=50 * US, rising=True)
    for k in (1, 2, 3):
        w[f"io{k}"] = w["io0"]
    with pytest.raises(MeasureError, match="no PD-low window"):
        measure.wake_figures(w, VNOM)


def test_wake_outside_the_range_counts_its_window(step):
    w, t_cross = _wake(step, 0.3 * US, final=5e-6)
    fig, issues = measure.wake_figures(w, VNOM)
    assert "outside 9 to 45 uA" in " ".join(i.kind for i in issues)
    assert fig["wake_us"] == pytest.approx((50 * US - t_cross) / US, rel=1e-6)


def test_wake_with_a_garbled_sample_is_an_error(step):
    w, _ = _wake(step, 0.3 * US)
    w["io1"] = w["io1"].copy()
    w["io1"][-10] = math.nan
    fig, issues = measure.wake_figures(w, VNOM)
    assert issues and fig["wake_us"] > 29


# ---- enable bench ------------------------------------------------------------------------------

def _enable(glitch=0.01, rdy_dip=False, en_rises=True):
    """PD falls at 20 us; EN0 falls at 35 us and rises at 55 us; IO0 follows it in 5 ns steps; the
    others step by `glitch` of their value at 40 us for 10 ns."""
    t = np.unique(np.concatenate((np.arange(0.0, 75 * US, 0.1 * US),
                                  np.arange(34.9 * US, 35.1 * US, 1e-9),
                                  np.arange(39.9 * US, 40.1 * US, 1e-9),
                                  np.arange(54.9 * US, 55.1 * US, 1e-9), [75 * US])))
    w = {"time": t, "vdd": np.full_like(t, VNOM), "pd": np.where(t < 20 * US, VNOM, 0.0)}
    on = (t < 35 * US) | ((t >= 55 * US) if en_rises else False)
    w["en0"] = np.where(on, VNOM, 0.0)
    w["io0"] = np.where((t < 35.005 * US) | (t >= 55.005 * US if en_rises else False), 20e-6, 1e-12)
    for k in (1, 2, 3):
        w[f"io{k}"] = np.where((t >= 40 * US) & (t < 40.01 * US), 20e-6 * (1 + glitch), 20e-6)
    w["rdy"] = np.where(t < 21 * US, 0.0, VNOM)
    if rdy_dip:
        w["rdy"] = np.where((t > 45 * US) & (t < 46 * US), 0.0, w["rdy"])
    return w


def test_enable_known_answer():
    fig, issues = measure.en_figures(_enable(0.015), VNOM)
    assert not issues
    assert fig["glitch_pct"] == pytest.approx(1.5, rel=1e-6)
    assert fig["off_na"] == pytest.approx(1e-3)
    assert fig["rdy_min_pct"] == pytest.approx(100)
    assert fig["off_ns"] == pytest.approx(5, abs=1.01)
    assert fig["on_ns"] == pytest.approx(5, abs=1.01)


def test_enable_with_rdy_falling_is_an_issue():
    fig, issues = measure.en_figures(_enable(rdy_dip=True), VNOM)
    assert issues and fig["rdy_min_pct"] == 0


def test_enable_that_never_rises_is_an_error():
    with pytest.raises(MeasureError, match="EN0 must fall once and then rise once"):
        measure.en_figures(_enable(en_rises=False), VNOM)


def test_enable_with_a_dead_output_is_an_error():
    w = _enable()
    w["io2"] = np.zeros_like(w["time"])
    with pytest.raises(MeasureError, match="io2 carries no current"):
        measure.en_figures(w, VNOM)
