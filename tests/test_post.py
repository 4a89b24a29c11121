# ================================================================================================
# test_post.py   bench post-processing end to end
# ================================================================================================
"""`python3 -m poibias.post BENCH` end to end: what signoff reads on stdout, and loud failures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poibias import post

ROOT = Path(__file__).resolve().parents[1]
FUNCTION = ["errors", "wake_us", "rdy_us", "rdy_frac", "off_na", "off_rdy_pct", "pd_ivdd_na",
            "rdy_floor_v"]


def run_post(bench, folder, vdd="1.2"):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_TEMP="27")
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "poibias.post", bench], cwd=ROOT, env=env,
                          capture_output=True, text=True, check=False)


def parse(stdout):
    out = []
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        out.append((name, float(value)))
    return out


def write_function(dat, folder, w):
    """function.dat, and floor.dat: a closing sweep whose RDY follows VDD below 0.25 V."""
    dat(folder / "function.dat", w)
    v = np.linspace(1.2, 0.05, 231)
    t = np.linspace(0.0, 500e-6, 231)
    return dat(folder / "floor.dat", {"tsweep": t, "vsweep": v,
                                      "rdysweep": np.where(v < 0.25, v, 1e-3)})


def test_function_end_to_end(tmp_path, sequence, dat):
    write_function(dat, tmp_path, sequence()[0])
    res = run_post("function", tmp_path)
    assert res.returncode == 0, res.stderr
    figs = parse(res.stdout)
    assert [n for n, _ in figs] == FUNCTION
    got = dict(figs)
    assert got["errors"] == 0 and res.stderr == ""
    assert got["wake_us"] == pytest.approx(0.5 * math.log(50), abs=0.01)
    assert "rdy_frac = 0.799" in res.stdout                    # 4 significant digits
    assert got["rdy_floor_v"] == pytest.approx(0.25, abs=1e-3)


def test_function_without_floor_sweep_exits_non_zero(tmp_path, sequence, dat):
    write_function(dat, tmp_path, sequence()[0])
    (tmp_path / "floor.dat").unlink()
    res = run_post("function", tmp_path)
    assert res.returncode == 1 and res.stdout == "" and "floor.dat: no such file" in res.stderr


def test_function_outputs_never_start_prints_seven_and_lists_errors(tmp_path, sequence, dat):
    write_function(dat, tmp_path, sequence(dead=True)[0])
    res = run_post("function", tmp_path)
    assert res.returncode == 0
    got = dict(parse(res.stdout))
    assert list(got) == FUNCTION and got["errors"] > 0 and got["rdy_frac"] == 0
    assert "error: window at 50.001 us: final outside 9 to 45 uA" in res.stderr
    assert res.stderr.count("\n") == got["errors"]


def test_missing_file_exits_non_zero(tmp_path):
    res = run_post("bias", tmp_path)
    assert res.returncode == 1 and res.stdout == ""
    assert "bias.dat: no such file" in res.stderr


def test_truncated_file_exits_non_zero(tmp_path, sequence, dat):
    write_function(dat, tmp_path, sequence()[0])
    path = tmp_path / "function.dat"
    text = path.read_text()
    path.write_text(text[: text.rstrip().rfind(" ")] + "\n")      # the last row loses a value
    res = run_post("function", tmp_path)
    assert res.returncode == 1 and res.stdout == ""
    assert "truncated or garbled row" in res.stderr


def test_empty_off_window_exits_non_zero(tmp_path, sequence, dat):
    w = sequence()[0]
    w["pd"] = np.zeros_like(w["pd"])                                # PD never high
    write_function(dat, tmp_path, w)
    res = run_post("function", tmp_path)
    assert res.returncode == 1 and res.stdout == ""
    assert "no PD-high window of at least 5 us" in res.stderr


def test_missing_column_exits_non_zero(tmp_path, sequence, dat):
    w = sequence()[0]
    del w["rdy"]
    write_function(dat, tmp_path, w)
    res = run_post("function", tmp_path)
    assert res.returncode == 1 and "missing column(s): rdy" in res.stderr


@pytest.mark.parametrize("vdd, message", [(None, "SIGNOFF_VDD is not set"),
                                          ("1.2V", "not a number"), ("-1.2", "positive")])
def test_bad_corner_vdd_exits_non_zero(tmp_path, sequence, dat, vdd, message):
    write_function(dat, tmp_path, sequence()[0])
    res = run_post("function", tmp_path, vdd=vdd)
    assert res.returncode == 1 and message in res.stderr and res.stdout == ""


def test_main_bias_gm_and_usage(tmp_path, monkeypatch, capsys, cases, dat):
    t = np.linspace(0, 20e-6, 201)
    cols = {"time": t, "vdd": np.full_like(t, 1.2)}
    for k, f in enumerate((20.0e-6, 20.2e-6, 19.8e-6, 20.1e-6)):
        cols[f"io{k}"] = np.full_like(t, f)
    cols["ivdd"] = np.full_like(t, 130.1e-6)
    dat(tmp_path / "bias.dat", cols)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["bias"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["iout_ua = 20", "iout_ua = 20.2", "iout_ua = 19.8", "iout_ua = 20.1",
                   "ovh_ua = 50", "pair_pct = -0.498753", "settled = 1"]

    monkeypatch.setenv("SIGNOFF_DIR", str(cases))
    assert post.main(["gm"]) == 0
    assert capsys.readouterr().out == "dev_pct = 10\n"

    assert post.main(["nosuch"]) == 2
    assert "usage" in capsys.readouterr().err
    assert post.main([]) == 2


def _bench_case(bench):
    """Small runs of the line, startup and kick benches, with their expected printed lines."""
    t = np.arange(0, 100e-6 + 1e-12, 50e-9)
    if bench == "kick":
        # PD falls at 10 us; KG fires and rises through VDD/2 at 10.25 us; outputs ramp over 1 us
        cols = {"time": t, "pd": np.interp(t, [0, 10e-6, 10.002e-6, 1], [1.2, 1.2, 0, 0]),
                "kg": np.interp(t, [0, 10.05e-6, 10.1e-6, 10.2e-6, 10.3e-6, 1],
                                [1.2, 1.2, 0, 0, 1.2, 1.2]),
                "ik": np.full_like(t, -2e-9)}
        for k in range(4):
            cols[f"io{k}"] = (19e-6 + k * 1e-6) * np.clip((t - 10e-6) / 1e-6, 0, 1)
        return cols, ["leak_na = 2", "release_share = 0.25"]
    if bench == "startup":
        cols = {"time": t, "vdd": np.interp(t, [0, 10e-6, 1], [0, 1.2, 1.2]),
                "pd": np.zeros_like(t), "rdy": np.where(t >= 20e-6, 1.2, 0.0)}
        lines = ["iout_min_ua = 19", "rdy_frac = 1"]
    else:
        cols = {"time": t, "vdd": np.interp(t, [0, 30e-6, 31e-6, 60e-6, 61e-6, 1],
                                            [1.08, 1.08, 1.2, 1.2, 1.32, 1.32])}
        lines = ["change_pct = 1.2"] * 4                 # 5 %/V over 0.24 V
    for k in range(4):
        cols[f"io{k}"] = (19e-6 + k * 1e-6) * (1 + 0.05 * (cols["vdd"] - 1.2))
    return cols, lines


@pytest.mark.parametrize("bench", ["line", "startup", "kick"])
def test_other_benches_end_to_end(tmp_path, dat, bench):
    cols, lines = _bench_case(bench)
    dat(tmp_path / f"{bench}.dat", cols)
    res = run_post(bench, tmp_path)
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == lines


def _trip_files(folder, dat, f_share=0.8583, l_share=0.9109, n=801):
    """trip_f.dat and trip_l.dat on a known model: IOUT0 proportional to the sweep's progress s, RDY
    a ramp 1% of s wide through VDD/2 at s = the share, the tripping comparator equal to RDY."""
    s = np.linspace(0.0, 1.0, n)
    for stem, share, v, comparator in (("trip_f", f_share, 0.39 * s, "fo"),
                                       ("trip_l", l_share, 1.2 - 0.59 * s, "lo")):
        rdy = 1.2 * np.clip((s - share) / 0.01 + 0.5, 0.0, 1.0)
        cols = {"v-sweep": v, "rdy": rdy, "io0": 20.9e-6 * s, "io0ref": np.full(n, 20.9e-6)}
        for name in ("fo", "lo", "hb"):
            cols[name] = rdy if name == comparator else np.full(n, 1.2)
        dat(folder / f"{stem}.dat", cols)


def test_trip_end_to_end(tmp_path, dat):
    _trip_files(tmp_path, dat)
    res = run_post("trip", tmp_path)
    assert res.returncode == 0, res.stderr
    assert res.stdout.splitlines() == ["f_share = 0.8583", "l_share = 0.9109"]
    assert res.stderr == ""


def test_trip_missing_file_or_column_exits_non_zero(tmp_path, dat):
    _trip_files(tmp_path, dat)
    (tmp_path / "trip_l.dat").unlink()
    res = run_post("trip", tmp_path)
    assert res.returncode == 1 and res.stdout == "" and "trip_l.dat: no such file" in res.stderr
    path = tmp_path / "trip_f.dat"
    _trip_files(tmp_path, dat)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(" ".join(line.split()[:-1]) + "\n" for line in lines))   # no hb
    res = run_post("trip", tmp_path)
    assert res.returncode == 1 and res.stdout == "" and "missing column(s): hb" in res.stderr


def test_trip_rdy_never_crossing_exits_non_zero(tmp_path, dat):
    _trip_files(tmp_path, dat, l_share=2.0)             # RDY's ramp lies beyond the sweep
    res = run_post("trip", tmp_path)
    assert res.returncode == 1 and res.stdout == ""
    assert "L sweep: RDY never crosses 0.6 V" in res.stderr


def _rdy_op(folder, dat, io=13e-6, rdy=1.08, slope=0.0):
    t = np.linspace(0.0, 2e-6, 101)
    cols = {"time": t, "vdd": np.full(t.size, 1.08), "rdy": np.full(t.size, rdy)}
    for k in range(4):
        cols[f"io{k}"] = io * (1 + slope * t / 2e-6) * (1 + 0.01 * k)
    dat(folder / "rdy_op.dat", cols)


def test_rdy_op_end_to_end(tmp_path, dat):
    _rdy_op(tmp_path, dat)
    res = run_post("rdy_op", tmp_path, vdd="1.08")
    assert res.returncode == 0, res.stderr
    got = parse(res.stdout)
    assert [n for n, _ in got] == ["iout_ua"] * 4 + ["rdy_pct"]
    assert [v for _, v in got[:4]] == pytest.approx([13.0, 13.13, 13.26, 13.39])
    assert got[4][1] == pytest.approx(100.0)


def test_rdy_op_low_rdy_is_a_figure(tmp_path, dat):
    _rdy_op(tmp_path, dat, rdy=1e-9)
    res = run_post("rdy_op", tmp_path, vdd="1.08")
    assert res.returncode == 0, res.stderr
    assert dict(parse(res.stdout))["rdy_pct"] == pytest.approx(1e-7 / 1.08)


@pytest.mark.parametrize("io, slope, said", [(0.2e-9, 0.0, "zero-current point"),
                                             (13e-6, 0.01, "not an operating point")])
def test_rdy_op_state_not_judged_exits_non_zero(tmp_path, dat, io, slope, said):
    _rdy_op(tmp_path, dat, io=io, slope=slope)
    res = run_post("rdy_op", tmp_path, vdd="1.08")
    assert res.returncode == 1 and res.stdout == "" and said in res.stderr
