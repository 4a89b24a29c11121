"""Table reading and interpolation of poibias.sizing (no ngspice here)."""

from pathlib import Path

import numpy as np
import pytest

from poibias.sizing import TableError, format_table, lookup, parse_table, read_table
from poibias.spice import SpiceError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

SMALL = (
    "# a comment\n"
    "l_um\tvgs\tid_w\tgm_id\n"
    "1\t0.30\t1e-7\t25\n"
    "1\t0.40\t1e-6\t15\n"
    "1\t0.50\t4e-6\t9\n"
    "4\t0.30\t2e-8\t27\n"
    "4\t0.40\t3e-7\t17\n"
    "4\t0.50\t1e-6\t11\n"
)


def test_parse_columns_and_comments():
    t = parse_table(SMALL)
    assert t.columns == ["l_um", "vgs", "id_w", "gm_id"]
    assert t.comments == ["a comment"]
    assert len(t) == 6
    assert t.col("id_w").dtype.kind == "f"


def test_lookup_interpolates_within_one_length():
    t = parse_table(SMALL)
    # L = 4: gm/ID 14 lies halfway between 17 (0.4 V) and 11 (0.5 V)
    assert lookup(t, "id_w", "gm_id", 14, l_um=4) == pytest.approx(0.5 * (3e-7 + 1e-6))
    assert lookup(t, "vgs", "gm_id", 14, l_um=4) == pytest.approx(0.45)
    # on a row exactly, counted once
    assert lookup(t, "id_w", "gm_id", 15, l_um=1) == pytest.approx(1e-6)
    # the other way round: gm/ID at a current density
    assert lookup(t, "gm_id", "vgs", 0.35, l_um=1) == pytest.approx(20)


def test_lookup_reads_a_path(tmp_path):
    p = tmp_path / "t.tsv"
    p.write_text(SMALL)
    assert lookup(p, "vgs", "gm_id", 12, l_um=1) == pytest.approx(0.45)
    assert lookup(str(p), "vgs", "gm_id", 12, l_um=1) == pytest.approx(0.45)


def test_lookup_out_of_range_and_missing_rows():
    t = parse_table(SMALL)
    with pytest.raises(TableError, match="outside"):
        lookup(t, "id_w", "gm_id", 30, l_um=4)
    with pytest.raises(TableError, match="no rows"):
        lookup(t, "id_w", "gm_id", 14, l_um=2)
    with pytest.raises(TableError, match="no column"):
        lookup(t, "id_w", "gds_id", 14, l_um=4)
    with pytest.raises(TableError):
        lookup(t, "id_w", "gm_id", float("nan"), l_um=4)


def test_lookup_ambiguous_needs_a_range():
    # gm/ID rises then falls over the sweep: 20 is crossed twice
    text = "vgs\tgm_id\tid_w\n0.1\t18\t1\n0.2\t22\t2\n0.3\t16\t3\n0.4\t10\t4\n"
    t = parse_table(text)
    with pytest.raises(TableError, match="crossed 2 times"):
        lookup(t, "id_w", "gm_id", 20)
    assert lookup(t, "id_w", "gm_id", 20, vgs=(0.2, 0.4)) == pytest.approx(2 + 1 / 3)


def test_text_column_match():
    t = parse_table("corner\tchange_pct\nslow\t1.5\nfast\t2.5\n")
    assert t.where(corner="fast").col("change_pct")[0] == 2.5
    with pytest.raises(TableError, match="no rows"):
        t.where(corner="tt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("a\tb\n1\tnan\n", "not finite"),
        ("a\tb\n1\t2\n3\tx\n", "not a number"),
        ("a\tb\n1\t2\n3\n", "fields"),
        ("a\tb\n1\t2\n\n3\t4\n", "blank line"),
        ("# only a comment\n", "no column names"),
        ("a\tb\n", "no rows"),
        ("a\ta\n1\t2\n", "bad column names"),
    ],
)
def test_garbled_tables_fail(text, message):
    with pytest.raises(TableError, match=message):
        parse_table(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        read_table(tmp_path / "none.tsv")


def test_format_round_trip():
    text = format_table(["made here"], ["corner", "x"], [["tt", 1.25], ["slow", 2.5e-7]], {"x": ".6g"})
    t = parse_table(text)
    assert t.comments == ["made here"]
    assert list(t.col("corner")) == ["tt", "slow"]
    assert np.allclose(t.col("x"), [1.25, 2.5e-7])
    with pytest.raises(TableError):
        format_table([], ["x"], [[float("nan")]], {})


def test_read_wrdata(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" v-sweep  v(g)  @n.xm0.nsg13_lv_nmos[gm]\n 1.5e-01 1.5e-01 2.0e-08\n 1.6e-01 1.6e-01 3.0e-08\n")
    v = read_wrdata(p)
    assert np.allclose(v["@n.xm0.nsg13_lv_nmos[gm]"], [2e-8, 3e-8])
    p.write_text(" time  v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(SpiceError, match="truncated or garbled row"):
        read_wrdata(p)
    p.write_text(" time  v(a)\n 0 nan\n")
    with pytest.raises(SpiceError, match="not a finite number"):
        read_wrdata(p)
    with pytest.raises(SpiceError, match="no such file"):
        read_wrdata(tmp_path / "none.txt")


def test_committed_tables_read_and_answer():
    names = [f"gmid_{d}_{c}.tsv" for d in ("nmos", "pmos") for c in ("tt", "slow", "fast")]
    names += [f"inv_delay_{c}.tsv" for c in ("tt", "slow", "fast")]
    for name in names:
        t = read_table(ROOT / "sizing" / name)
        assert len(t) > 0
    t = read_table(ROOT / "sizing" / "gmid_nmos_tt.tsv")
    assert len(t) == 5 * 86
    # the kit note: an nmos W = 4 um, L = 1 um at tt, 27 C draws about 10 uA at VGS = 0.35 V
    # (there at VDS = 0.6 V, here at 0.4 V)
    i = 4 * lookup(t, "id_w", "vgs", 0.35, l_um=1)
    assert 8e-6 < i < 12e-6
