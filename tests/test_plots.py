# ================================================================================================
# test_plots.py   datasheet plots: inputs read strictly, small PNG files
# ================================================================================================
from pathlib import Path

import numpy as np
import pytest

from poibias import plots
from poibias.measure import MeasureError
from poibias.plots import PlotError
from poibias.wave import WaveError

CASES = Path(__file__).parent / "cases"
PNG = b"\x89PNG\r\n\x1a\n"


def test_sweep_known_curves():
    rows = plots.read_records(CASES / "plots_sweep.csv", plots.SWEEP_COLUMNS)
    curves = plots.sweep_curves(rows, "temp_c", "vdd_v")
    xs, low, high = curves[("tt", 1.2)]
    assert xs.tolist() == [-20, 27, 85]
    assert low.tolist() == [15.7, 20.4, 27.4]
    assert high.tolist() == [15.9, 20.6, 27.6]
    assert sorted(curves) == [("slow", 1.08), ("tt", 1.2)]


def test_repeated_point_fails():
    rows = plots.read_records(CASES / "plots_sweep.csv", plots.SWEEP_COLUMNS)
    with pytest.raises(PlotError, match="two rows"):
        plots.sweep_curves(rows + rows[:1], "temp_c", "vdd_v")


@pytest.mark.parametrize("name, message", [("plots_sweep_garbled.csv", "line 6.*2x3.3"),
                                           ("plots_sweep_short.csv", "line 5.*6 fields"),
                                           ("no_such_records.csv", "no such file")])
def test_bad_records_fail(name, message):
    with pytest.raises(PlotError, match=message):
        plots.read_records(CASES / name, plots.SWEEP_COLUMNS)


def test_wrong_header_fails():
    with pytest.raises(PlotError, match="header"):
        plots.read_records(CASES / "plots_mc.csv", plots.SWEEP_COLUMNS)


def test_header_only_fails(tmp_path):
    (tmp_path / "mc.csv").write_text(",".join(plots.MC_COLUMNS) + "\n")
    with pytest.raises(PlotError, match="no rows"):
        plots.read_records(tmp_path / "mc.csv", plots.MC_COLUMNS)


def small_png(path):
    data = Path(path).read_bytes()
    return data[:8] == PNG and len(data) < 100_000


def test_plots_are_small_pngs(tmp_path):
    sweep = plots.read_records(CASES / "plots_sweep.csv", plots.SWEEP_COLUMNS)
    mc = plots.read_records(CASES / "plots_mc.csv", plots.MC_COLUMNS)
    assert small_png(plots.plot_sweep(sweep, "temp_c", "vdd_v", "T", "V", tmp_path / "t.png"))
    assert small_png(plots.plot_sweep(sweep, "vdd_v", "temp_c", "VDD", "C", tmp_path / "v.png"))
    assert small_png(plots.plot_mc(mc, tmp_path / "mc.png"))


# ---- wake --------------------------------------------------------------------------------------

def wake(step, rdy_at=0.8, rising=False):
    """A first-order wake (tau 0.5 us) with RDY high from rdy_at of final."""
    cols, t_cross = step(rising=rising)
    x = cols["io0"] / 20e-6
    for k in range(1, 4):
        cols[f"io{k}"] = cols["io0"]
    cols["rdy"] = np.where((cols["pd"] < 0.6) & (x > rdy_at), 1.2, 0.0)
    return cols, t_cross


def test_wake_known_answer(step):
    cols, _ = wake(step)
    found = plots.wake_figures(cols, 1.2)
    assert found["wake_us"] == pytest.approx(0.5 * np.log(50), rel=0.01)
    assert found["rdy_us"] == pytest.approx(0.5 * np.log(5), rel=0.03)


def test_wake_on_rising_edge_fails(step):
    cols, _ = wake(step, rising=True)
    with pytest.raises(MeasureError):
        plots.wake_figures(cols, 1.2)


def test_wake_without_rdy_fails(step):
    cols, _ = wake(step, rdy_at=2.0)
    with pytest.raises(MeasureError, match="RDY"):
        plots.wake_figures(cols, 1.2)


def test_wake_plot_end_to_end(tmp_path, step, dat):
    cols, _ = wake(step)
    folder = tmp_path / plots.WAKE_RUNS / "tt"
    folder.mkdir(parents=True)
    dat(folder / "wake.dat", cols)
    assert small_png(plots.make_wake(tmp_path, tmp_path / "out", "tt"))


def test_wake_missing_run_fails(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        plots.make_wake(tmp_path, tmp_path / "out", "slow")
