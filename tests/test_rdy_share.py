# ================================================================================================
# test_rdy_share.py   drawn detector's output share at RDY on a wake
# ================================================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poibias import measure
from poibias.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
VNOM = 1.2
US = 1e-6


def wake(t_rdy=4 * US, tau=0.5 * US, final=20e-6, end=25 * US, pd_rises=False):
    """Supply up by 2 us with PD following it, PD falls at 3 us, the output rises with tau and RDY
    steps to VDD at t_rdy."""
    t = np.unique(np.concatenate([np.linspace(0, end, 2501), [t_rdy, t_rdy + 1e-9]]))
    vdd = VNOM * np.clip(t / (2 * US), 0, 1)
    pd = np.where(t < 3 * US, vdd, 0.0)
    if pd_rises:
        pd = np.where(t > 10 * US, VNOM, pd)
    io = np.where(t > 3 * US, final * (1 - np.exp(-(t - 3 * US) / tau)), 0.0)
    rdy = np.where(t > t_rdy, vdd, 1e-3)
    return {"time": t, "vdd": vdd, "pd": pd, "rdy": rdy, "io": io}


def test_known_share():
    found, issues = measure.rdy_share_figures(wake(), VNOM)
    assert found["share_min"] == pytest.approx(1 - np.exp(-2), rel=2e-3)
    assert found["rdy_us"] == pytest.approx(1.0, abs=0.01)
    assert issues == []


def test_rdy_high_at_power_up_counts_there():
    w = wake()
    w["rdy"] = w["vdd"].copy()
    assert measure.rdy_share_figures(w, VNOM)[0]["share_min"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_pd_edges_fail():
    w = wake()
    w["pd"] = VNOM - w["pd"]
    with pytest.raises(MeasureError):
        measure.rdy_share_figures(w, VNOM)
    with pytest.raises(MeasureError, match="rises again"):
        measure.rdy_share_figures(wake(pd_rises=True), VNOM)


def test_rdy_never_rising_fails():
    w = wake()
    w["rdy"] = np.full_like(w["rdy"], 1e-3)
    with pytest.raises(MeasureError, match="never rises"):
        measure.rdy_share_figures(w, VNOM)


def test_short_run_fails():
    w = wake()
    keep = w["time"] <= 15 * US
    with pytest.raises(MeasureError, match="under 20 us"):
        measure.rdy_share_figures({name: values[keep] for name, values in w.items()}, VNOM)


def run_post(folder):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VNOM), SIGNOFF_TEMP="27")
    return subprocess.run([sys.executable, "-m", "poibias.post", "rdy"], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def test_post_prints_the_share(tmp_path, dat):
    dat(tmp_path / "rdy.dat", wake())
    res = run_post(tmp_path)
    assert res.returncode == 0, res.stderr
    name, value = res.stdout.splitlines()[0].split(" = ")
    assert name == "share_min" and float(value) == pytest.approx(1 - np.exp(-2), rel=2e-3)


@pytest.mark.parametrize("text", [None, "garbled", "no io"])
def test_post_fails_loudly(tmp_path, dat, text):
    if text == "garbled":
        (tmp_path / "rdy.dat").write_text(" time vdd pd rdy io\n 0 1.2 0 x 0\n")
    elif text == "no io":
        w = wake()
        del w["io"]
        dat(tmp_path / "rdy.dat", w)
    res = run_post(tmp_path)
    assert res.returncode == 1 and res.stdout == ""
