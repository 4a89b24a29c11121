# ================================================================================================
# test_rules.py   latch-up and wide-metal counts on small drawn GDS
# ================================================================================================
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
NAMES = ["lu_b", "m1_wide", "mx_wide", "mx_wide_long", "tm2_wide"]

ACTIV, CONT, PSD, NWELL = 1, 6, 14, 31
METAL1, METAL3, METAL5, TOPMETAL2 = 8, 30, 67, 134

# ---- drawn cases (layer: [(x0, y0, x1, y1) in um]) ----------------------------------------------
TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)], CONT: [(0.42, 0.42, 0.58, 0.58)]}

CASES = {
    "lu_b":         {**TIE, ACTIV: [(0, 0, 1, 1), (2, 0, 30, 1)]},
    "m1_wide":      {METAL1: [(0, 0, 2, 5), (2.2, 0, 2.4, 5)]},
    "mx_wide":      {METAL3: [(0, 0, 0.5, 5), (0.72, 0, 0.93, 5)]},
    "mx_wide_long": {METAL5: [(0, 0, 12, 12), (12.5, 0, 13, 12)]},
    "tm2_wide":     {TOPMETAL2: [(0, 0, 6, 60), (10, 0, 16, 60)]},
}

CLEAN = {
    **TIE,
    ACTIV:     [(0, 0, 1, 1), (2, 0, 14, 1), (20, 20, 40, 22)],
    NWELL:     [(18, 18, 42, 24)],
    METAL1:    [(0, 0, 2, 5), (2.22, 0, 2.4, 5), (3, 0, 3.2, 0.8), (3.38, 0, 3.56, 0.8)],
    METAL3:    [(0, 0, 0.5, 5), (0.74, 0, 0.95, 5), (0.5, 2, 0.6, 2.16)],
    METAL5:    [(0, 0, 12, 12), (12.6, 0, 13, 12), (0, 12.3, 0.39, 13)],
    TOPMETAL2: [(0, 0, 6, 60), (11, 0, 17, 60), (20, 0, 26, 40), (28, 0, 34, 40)],
}


def draw(path, shapes, cell="top"):
    library = gdstk.Library()
    top = library.new_cell(cell)
    for layer, boxes in shapes.items():
        for x0, y0, x1, y1 in boxes:
            top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))
    library.write_gds(path)
    return path


def run_rules(*args):
    return subprocess.run([sys.executable, "-m", "poibias.rules", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, check=False)


def counts(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    assert [name for name, _ in pairs] == NAMES
    return {name: int(value) for name, value in pairs}


# ---- counts ----------------------------------------------------------------------------------

@pytest.mark.parametrize("rule", NAMES)
def test_each_rule_counts_its_violation(tmp_path, rule):
    found = counts(run_rules(draw(tmp_path / "case.gds", CASES[rule]), "top"))
    assert found[rule] >= 1
    assert all(value == 0 for name, value in found.items() if name != rule)


def test_clean_layout_counts_nothing(tmp_path):
    found = counts(run_rules(draw(tmp_path / "clean.gds", CLEAN), "top"))
    assert found == dict.fromkeys(NAMES, 0)


def test_notch_beside_a_wide_part_counts(tmp_path):
    notch = {METAL1: [(0, 0, 1, 10), (1.2, 0, 2.2, 10), (0, -1, 2.2, 0)]}
    assert counts(run_rules(draw(tmp_path / "notch.gds", notch), "top"))["m1_wide"] == 1


def test_tie_without_contact_is_no_tie(tmp_path):
    bare = {ACTIV: [(0, 0, 1, 1), (2, 0, 4, 1)], PSD: [(-0.2, -0.2, 1.2, 1.2)]}
    assert counts(run_rules(draw(tmp_path / "bare.gds", bare), "top"))["lu_b"] == 1


# ---- held at zero ------------------------------------------------------------------------------

def test_zero_fails_on_a_violation_after_the_counts(tmp_path):
    result = run_rules("--zero", draw(tmp_path / "case.gds", CASES["mx_wide"]), "top")
    assert result.returncode == 1 and "breaks mx_wide" in result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == NAMES


def test_zero_passes_a_clean_layout(tmp_path):
    result = run_rules("--zero", draw(tmp_path / "clean.gds", CLEAN), "top")
    assert result.returncode == 0 and result.stdout == "".join(f"{n} = 0\n" for n in NAMES)


def test_zero_fails_on_a_missing_gds(tmp_path):
    result = run_rules("--zero", tmp_path / "none.gds", "top")
    assert result.returncode == 1 and result.stdout == ""


# ---- files that cannot be checked ----------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "none.gds", "top")
    assert result.returncode == 1 and result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("damage", ["text", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = draw(tmp_path / "case.gds", CLEAN)
    data = path.read_bytes()
    path.write_bytes(b"not a layout\n" * 20 if damage == "text" else data[: len(data) // 2])
    result = run_rules(path, "top")
    assert result.returncode == 1 and result.stdout == ""
    assert "rules:" in result.stderr


def test_missing_cell_fails(tmp_path):
    result = run_rules(draw(tmp_path / "case.gds", CLEAN), "poibias_core")
    assert result.returncode == 1 and result.stdout == ""
    assert "no cell poibias_core" in result.stderr
