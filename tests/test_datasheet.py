# ================================================================================================
# test_datasheet.py   generated datasheet tables and the PD charge measure
# ================================================================================================
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from poibias import datasheet
from poibias.datasheet import DatasheetError, Spec, Value
from poibias.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases")
VIEW = "extracted core and mirror, other blocks schematic"


def table(values_file="datasheet_values.csv"):
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    values = datasheet.read_values(ROOT / CASES / values_file)
    return datasheet.results_rows(config, values, True, values_file)


# ---- results table -----------------------------------------------------------------------------

def test_known_table():
    assert table() == [
        ["output at every corner", "9 to 45", "13.25 (slow, -20 C)", "uA", VIEW],
        ["output while off", "at most 10", "2.25 (fast)", "nA", VIEW],
        ["share at ready", "at least 0.5", "0.8 (tt, sigma of 30 samples)", "of final", VIEW],
        ["model against the transistors", "at most 3", "not measured", "%",
         "model against transistors"],
        ["trip share", "0.8 to 0.92", "0.81 (slow)", "of final", VIEW],
    ]


def test_config_follows_include_and_layouts():
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    assert [s.name for s in config.specs] == ["gain", "leak", "share", "agreement", "trip"]
    assert config.drawn == ["blk_core", "blk_mirror"]
    assert datasheet.macro_view(config) == VIEW


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_least_margin_in_either_order(order):
    spec = Spec("trip", "bench.trip", "trip", "", 0.80, 0.92)
    near_low = Value("trip", "slow", 0.83, "", "schematic")
    near_high = Value("trip", "fast", 0.88, "", "schematic")
    assert datasheet.worst(spec, [near_low, near_high][::order]) is near_low
    over = Value("trip", "tt", 0.95, "", "schematic")
    assert datasheet.worst(spec, [near_low, over][::order]) is over


def test_drawn_block_rows_read_extracted():
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    values = [Value("leak", "tt", 1.0, "nA", "layout")]
    rows = datasheet.results_rows(config, values, False, "block")
    assert rows[1][4] == "extracted"


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match="line 6.*2.2.5"):
        table("datasheet_garbled.csv")


def test_missing_values_file_fails():
    with pytest.raises(DatasheetError, match="no such file"):
        table("no_such_values.csv")


def test_missing_config_fails():
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.load_config(CASES / "no_such_config.toml", ROOT)


def test_unknown_row_fails(tmp_path):
    text = (ROOT / CASES / "datasheet_values.csv").read_text() + "stray,tt,1,uA,schematic\n"
    (tmp_path / "values.csv").write_text(text)
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    with pytest.raises(DatasheetError, match="stray"):
        datasheet.results_rows(config, datasheet.read_values(tmp_path / "values.csv"), True, "x")


def test_wrong_header_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,value\ngain,1\n")
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(tmp_path / "values.csv")


def test_nan_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,nan,uA,layout\n")
    with pytest.raises(DatasheetError, match="not a finite number"):
        datasheet.read_values(tmp_path / "values.csv")


# ---- splicing into the datasheet ---------------------------------------------------------------

def test_splice_replaces_between_markers():
    begin, end = datasheet.markers("results")
    text = f"# Title\n{begin}\nold line\n{end}\ntail\n"
    assert datasheet.splice(text, "results", ["new"]) == f"# Title\n{begin}\nnew\n{end}\ntail\n"


def test_splice_without_markers_fails():
    with pytest.raises(DatasheetError, match="exactly one"):
        datasheet.splice("# Title\n", "results", ["new"])


def test_failed_table_leaves_the_datasheet(tmp_path):
    (tmp_path / "docs").mkdir()
    begin, end = datasheet.markers("results")
    doc = tmp_path / "docs" / "datasheet.md"
    doc.write_text(f"{begin}\nold\n{end}\n")
    with pytest.raises(DatasheetError):
        datasheet.write_tables(["results"], root=tmp_path, build=tmp_path / "build")
    assert doc.read_text() == f"{begin}\nold\n{end}\n"


# ---- area --------------------------------------------------------------------------------------

def test_footprint_known_answer():
    total, count = datasheet.device_footprint(ROOT / CASES / "datasheet_block.sp")
    assert count == 4
    assert total == pytest.approx(5.2 + 1.0 * 1.13 + 16.0 + 50.0)


def test_footprint_missing_file_fails():
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.device_footprint(ROOT / CASES / "no_such_block.sp")


# ---- charge when PD rises ----------------------------------------------------------------------

FINAL = 20e-6


def pd_rise(peak=2.7, falling=False, tail=0.0):
    """PD rises at 2 us (2 ns edge, crossing 1 ns later). Every output is FINAL until the
    crossing, climbs linearly to peak x FINAL in 1 ns and falls linearly to `tail` x FINAL in
    the next 1 ns."""
    t0 = 2.001e-6
    t = np.unique(np.concatenate((np.arange(0, 2e-6, 10e-9), t0 + np.arange(-1e-9, 50e-9, 1e-12))))
    pd = np.interp(t, [0, 2e-6, 2.002e-6, 1], [0, 0, 1.2, 1.2])
    if falling:
        pd = 1.2 - pd
    io = np.interp(t, [0, t0, t0 + 1e-9, t0 + 2e-9, 1], [FINAL, FINAL, peak * FINAL,
                                                         tail * FINAL, tail * FINAL])
    return {"time": t, "pd": pd, **{f"io{k}": io for k in range(4)}}


def test_charge_known_answer():
    found = datasheet.pd_rise_charge(pd_rise(), 1.2)
    # 37 fC on the rise, 27 fC on the fall less its part below 1% of final (0.2 uA)
    assert found["q_fc"][0] == pytest.approx(37 + 27 - 27 * (0.2 / 54) ** 2, rel=1e-6)
    assert found["peak"][0] == pytest.approx(2.7, rel=1e-6)
    assert found["dur_ns"][0] == pytest.approx(2 - 0.2 / 54, rel=1e-6)
    # above 22 uA from 2/34 ns after the crossing to 22/54 ns before the fall ends
    assert found["spike_ns"][0] == pytest.approx((1 - 2 / 34) + (1 - 22 / 54), rel=1e-6)
    assert found["final_ua"][0] == pytest.approx(20.0)


def test_charge_factor_two():
    low = datasheet.pd_rise_charge(pd_rise(peak=1.35), 1.2)
    high = datasheet.pd_rise_charge(pd_rise(peak=2.7), 1.2)
    assert high["peak"][0] == pytest.approx(2 * low["peak"][0])


def test_charge_falling_edge_fails():
    with pytest.raises(MeasureError, match="rising PD edge"):
        datasheet.pd_rise_charge(pd_rise(falling=True), 1.2)


def test_charge_output_that_stays_on_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        datasheet.pd_rise_charge(pd_rise(tail=0.5), 1.2)


def run_figures(folder):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, "-m", "poibias.datasheet", "--figures", "pdcharge"],
                          cwd=ROOT, env=env, capture_output=True, text=True, check=False)


def test_figures_end_to_end(tmp_path, dat):
    dat(tmp_path / "pdcharge.dat", pd_rise())
    done = run_figures(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(lines["peak3"]) == pytest.approx(2.7)
    assert float(lines["charge0_fc"]) == pytest.approx(64, abs=0.01)


def test_figures_missing_file_fail(tmp_path):
    done = run_figures(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "pdcharge.dat" in done.stderr


# ---- model parameters --------------------------------------------------------------------------

MODEL_LOG = ("err_pct = 0.0625\niout_nom_ua = 20.5213\ntc1_ppm = 5335.04\ntc2_ppm = 9.97109\n"
             "line_pct = 8.12305\nline_tc_ppm = 363.871\nfit_resid_pct = 0.0257332\n"
             "t_delay_ns = 263.29\ntau_ns = 280.34\n")


def model_runs(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "build" / "poibias" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_model_table_known_answer(tmp_path):
    root = model_runs(tmp_path, {corner: MODEL_LOG for corner in datasheet.CORNERS})
    lines = datasheet.model_table(root, root / "build")
    assert lines[-3].split(" | ")[0] == "| tt"
    assert lines[-1] == ("| fast | 20.521 | 5335 | 9.97 | 8.12 | 364 | 263 | 280 | 0.026 "
                         "| 0.062 |")


def test_model_table_missing_corner_fails(tmp_path):
    root = model_runs(tmp_path, {"tt": MODEL_LOG, "slow": MODEL_LOG})
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.model_table(root, root / "build")


def test_model_table_missing_or_garbled_figure_fails(tmp_path):
    logs = {corner: MODEL_LOG for corner in datasheet.CORNERS}
    logs["slow"] = MODEL_LOG.replace("tau_ns = 280.34\n", "")
    root = model_runs(tmp_path / "a", logs)
    with pytest.raises(DatasheetError, match="tau_ns"):
        datasheet.model_table(root, root / "build")
    logs["slow"] = MODEL_LOG.replace("280.34", "nan")
    root = model_runs(tmp_path / "b", logs)
    with pytest.raises(DatasheetError, match="not a figure"):
        datasheet.model_table(root, root / "build")


# ---- supply current ----------------------------------------------------------------------------

SUPPLY_MODEL = ("ovh_core_ua = 25.6\novh_kick_ua = 0.97\novh_pd_ua = 0.01\novh_rdy_ua = 30.34\n"
                "i_overhead_ua = 56.92\ni_pd_na = 2.47\ni_off_na = 0.05\nrdy_share = 0.9597\n"
                "ivdd_err_pct = 0.27\npd_err_pct = 0.5\nrdy_err_ns = 14.0\n")


def supply_runs(tmp_path, overhead, model=SUPPLY_MODEL):
    """bias post.log with ovh_ua = overhead[folder] (iout_ua 20) and a model command.log."""
    spec = tmp_path / "build" / "poibias" / "spec"
    for points in datasheet.BIAS_RUNS.values():
        for folder, _ in points:
            (spec / "bias" / folder).mkdir(parents=True)
            (spec / "bias" / folder / "post.log").write_text(
                f"iout_ua = 20\novh_ua = {overhead.get(folder, 50)}\npair_pct = 0\nsettled = 1\n")
    for corner in datasheet.CORNERS:
        (spec / "model" / corner).mkdir(parents=True)
        (spec / "model" / corner / "command.log").write_text(model)
    return tmp_path


def test_supply_table_known_answer(tmp_path):
    root = supply_runs(tmp_path, {"fast_temp_85": 92.4, "slow_temp_85": 70})
    lines = datasheet.supply_table(root, root / "build")
    text = " ".join(lines)
    assert "92.4 uA (172.4 uA in all) at fast, 85 C" in text
    assert "| fast | 85 | 92.4 | 172.4 |" in lines
    assert "| tt | 25.60 | 30.34 | 0.97 | 0.01 | 56.92 |" in lines


def test_supply_table_picks_the_worst_in_either_order(tmp_path):
    root = supply_runs(tmp_path / "a", {"tt_temp_-20": 93, "fast_temp_85": 92})
    assert "93.0 uA (173.0 uA in all) at tt, -20 C" in " ".join(
        datasheet.supply_table(root, root / "build"))
    root = supply_runs(tmp_path / "b", {"tt_temp_-20": 92, "fast_temp_85": 93})
    assert "93.0 uA (173.0 uA in all) at fast, 85 C" in " ".join(
        datasheet.supply_table(root, root / "build"))


def test_supply_table_missing_run_or_figure_fails(tmp_path):
    root = supply_runs(tmp_path / "a", {})
    (root / "build" / "poibias" / "spec" / "bias" / "slow_temp_85" / "post.log").unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.supply_table(root, root / "build")
    root = supply_runs(tmp_path / "b", {}, SUPPLY_MODEL.replace("ovh_kick_ua = 0.97\n", ""))
    with pytest.raises(DatasheetError, match="ovh_kick_ua"):
        datasheet.supply_table(root, root / "build")
    root = supply_runs(tmp_path / "c", {}, SUPPLY_MODEL.replace("30.34", "garbled"))
    with pytest.raises(DatasheetError, match="not a figure"):
        datasheet.supply_table(root, root / "build")


def test_where_reads_as_words():
    assert datasheet.format_where("fast code=31 en=1") == "fast, code 31, enables high"
    assert datasheet.format_where("fast code=0.0 en=0.0") == "fast, code 0, enables low"
    assert datasheet.format_where("slow temp=-20") == "slow, -20 C"


def test_a_schematic_figure_of_a_command_bench_reads_schematic():
    config = datasheet.load_config(CASES / "datasheet_config.toml", ROOT)
    config.specs.append(Spec("pd_sch", "pd_state.ivdd_sch_na", "PD current", "nA", None, 100))
    values = [Value("pd_sch", "fast code=31 en=0", 67.0, "nA", "configured")]
    assert datasheet.results_rows(config, values, True, "x")[-1] == [
        "PD current", "at most 100", "67 (fast, code 31, enables low)", "nA", "schematic"]
