# ================================================================================================
# test_records.py   record tables from signoff run folders
# ================================================================================================
import shutil
from pathlib import Path

import numpy as np
import pytest

from poibias import records

CASES = Path(__file__).resolve().parent / "cases" / "records" / "temp"
BIAS = Path("spec") / "bias"

EXPECTED = """\
corner,process,vdd_v,temp_c,iout0_ua,iout1_ua,iout2_ua,iout3_ua
tt,tt,1.2,-20,15.8387,15.8412,15.8365,15.839
tt,tt,1.2,85,27.5668,27.5668,27.5668,27.5668
fast,ff,1.32,-20,19.0403,19.0403,19.0403,19.0403
fast,ff,1.32,85,32.8317,32.8317,32.8317,32.8317
"""


def collect(runs, csv):
    return records.main(["temp", str(csv), str(runs), "--corners", "tt,fast", "--points=-20,85"])


@pytest.fixture
def runs(tmp_path):
    return Path(shutil.copytree(CASES, tmp_path / "runs"))


def test_known_answer(tmp_path):
    csv = tmp_path / "temp.csv"
    assert collect(CASES, csv) == 0
    assert csv.read_text() == EXPECTED


def test_missing_run(runs, tmp_path, capsys):
    shutil.rmtree(runs / BIAS / "fast_temp_85.0")
    assert collect(runs, tmp_path / "temp.csv") == 1
    assert "missing run(s): fast at 85" in capsys.readouterr().err
    assert not (tmp_path / "temp.csv").exists()


def test_unfinished_run(runs, tmp_path, capsys):
    (runs / BIAS / "tt_temp_85.0" / "post.log").unlink()
    assert collect(runs, tmp_path / "temp.csv") == 1
    assert "did not finish" in capsys.readouterr().err


@pytest.mark.parametrize("line, said", [("iout_ua = 2O.5668", "garbled value"),
                                        ("iout_ua = nan", "not a finite value"),
                                        ("iout_ua == 27.5668", "garbled figure")])
def test_garbled_value(runs, tmp_path, capsys, line, said):
    log = runs / BIAS / "tt_temp_85.0" / "post.log"
    log.write_text(log.read_text().replace("iout_ua = 27.5668", line, 1))
    assert collect(runs, tmp_path / "temp.csv") == 1
    assert said in capsys.readouterr().err


def test_short_figure(runs, tmp_path, capsys):
    log = runs / BIAS / "fast_temp_-20.0" / "post.log"
    log.write_text(log.read_text().replace("iout_ua = 19.0403\n", "", 1))
    assert collect(runs, tmp_path / "temp.csv") == 1
    assert "3 value(s) of iout_ua, need 4" in capsys.readouterr().err


def test_schematic_core(runs, tmp_path, capsys):
    cells = runs / BIAS / "tt_temp_85.0" / "cells.spice"
    cells.write_text(cells.read_text().replace("poibias_core, extracted by Magic", "poibias_core"))
    assert collect(runs, tmp_path / "temp.csv") == 1
    assert "poibias_core is not the extracted netlist" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [("10u", 10e-6), ("1m", 1e-3), ("2.5e-9", 2.5e-9),
                                         ("1meg", 1e6), ("-20", -20.0)])
def test_spice_number(text, value):
    assert records.spice_number(text) == pytest.approx(value)


# ---- F's margin record -------------------------------------------------------------------------

def _run(folder, corner, seed, cells, figures):
    process = {"tt": "tt", "slow": "ss"}[corner]
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(
        f"* run\n.lib /kit/cornerMOSlv.lib mos_{process}_mismatch\n"
        f".option seed={seed} method=gear\n.temp 27\n.param vdd=1.2\n.include cells.spice\n")
    (folder / "cells.spice").write_text("".join(f"* {c}, extracted by Magic\n" for c in cells))
    (folder / "post.log").write_text("".join(f"{n} = {v}\n" for n, v in figures))


@pytest.fixture
def rdy_runs(tmp_path):
    five = ("poibias_core", "poibias_mirror")
    for seed, share in ((1, 0.70), (2, 0.74), (3, 0.72)):
        _run(tmp_path / "trip" / "spec" / "fshare" / f"tt_sample_{seed}", "tt", seed, five,
             [("f_share", share), ("vop_v", 0.45)])
    for seed, rdy in ((1, 100), (2, 1e-7)):
        _run(tmp_path / "op" / "spec" / "rdy_op" / f"slow_sample_{seed}", "slow", seed,
             ("poibias",), [("iout_ua", 13.0 - seed)] * 4 + [("rdy_pct", rdy)])
    return tmp_path


def rdy_main(root, ops=2):
    return records.main(["rdy", str(root / "trip.csv"), str(root / "op.csv"), str(root / "trip"),
                         str(root / "op"), "--samples", "3", "--op-samples", str(ops)])


def test_rdy_known_answer(rdy_runs, capsys):
    assert rdy_main(rdy_runs) == 0
    out = capsys.readouterr().out
    assert (rdy_runs / "trip.csv").read_text().splitlines()[1:] == [
        "tt,1,0.7,0.45", "tt,2,0.74,0.45", "tt,3,0.72,0.45"]
    assert "tt               3   0.7200   0.0200   0.7000   0.7400           14.00" in out
    assert ("RDY at the operating point, slow: 2 samples, RDY under half of VDD in 1 (seeds 2); "
            "least output 11 uA") in out


def test_rdy_missing_seed(rdy_runs, capsys):
    assert rdy_main(rdy_runs, ops=3) == 1
    assert "blank row: no run of seed 3 at slow" in capsys.readouterr().err
    assert (rdy_runs / "op.csv").read_text().splitlines()[-1] == "slow,3"


def test_rdy_seed_beyond_samples(rdy_runs, capsys):
    assert rdy_main(rdy_runs, ops=1) == 1
    assert "seed 2 at slow: not one run per seed 1 to 1" in capsys.readouterr().err


def _fshare_wave(trip_at=0.35, vop=0.45):
    v = np.linspace(0.0, 0.8, 8001)
    rdy = np.where(v >= trip_at, 1.2, 0.0)
    return {"v-sweep": v, "rdy": rdy, "io0": 20e-6 * v / vop, "ig": 1e-5 * (vop - v) * (v > 0.01),
            "fo": rdy, "lo": np.full(v.size, 1.2), "hb": np.full(v.size, 1.2)}


def test_fshare_on_own_operating_point():
    found, issues = records.fshare_figures(_fshare_wave(), 1.2)
    assert issues == []
    assert found["vop_v"] == pytest.approx(0.45, abs=1e-6)
    assert found["f_share"] == pytest.approx(0.35 / 0.45, abs=2e-4)


@pytest.mark.parametrize("wave, said", [
    ({"trip_at": 0.5}, "RDY never crosses"),              # F does not trip below the operating point
    ({"vop": 0.05}, "the zero-current point"),
    ({"vop": 0.9}, "ig never changes sign")])
def test_fshare_not_measured(wave, said):
    with pytest.raises(records.MeasureError, match=said):
        records.fshare_figures(_fshare_wave(**wave), 1.2)
