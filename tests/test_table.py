# ================================================================================================
# test_table.py   the project's CSV reader
# ================================================================================================
import pytest

from poibias.table import TableError, read_csv, read_figures

COLUMNS = ["corner", "temp_c", "iout_ua"]


def write(tmp_path, text):
    path = tmp_path / "t.csv"
    path.write_text(text)
    return path


def test_known_rows(tmp_path):
    path = write(tmp_path, "corner,temp_c,iout_ua\ntt,-20,15.84\n\nfast,85,32.83\n")
    assert read_csv(path, COLUMNS, text=("corner",)) == [
        {"corner": "tt", "temp_c": -20.0, "iout_ua": 15.84},
        {"corner": "fast", "temp_c": 85.0, "iout_ua": 32.83}]


@pytest.mark.parametrize("text, message", [
    ("corner,iout_ua,temp_c\ntt,1,2\n", "header"),
    ("corner,temp_c,iout_ua\ntt,27\n", "line 2: 2 fields"),
    ("corner,temp_c,iout_ua\ntt,27,1,2\n", "line 2: 4 fields"),
    ("corner,temp_c,iout_ua\ntt,27,nan\n", "iout_ua 'nan'"),
    ("corner,temp_c,iout_ua\ntt,27,20u\n", "iout_ua '20u'"),
    ("corner,temp_c,iout_ua\n,27,20\n", "corner is empty"),
    ("", "header"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    with pytest.raises(TableError, match=message):
        read_csv(write(tmp_path, text), COLUMNS, text=("corner",))


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError, match="no such file"):
        read_csv(tmp_path / "none.csv", COLUMNS)


# ---- figure logs -------------------------------------------------------------------------------

def test_figures_known_answer():
    text = "iout_ua = 20.5\niout_ua = 20.6\n\npoibias.post bias: note: settled late\nerr_pct = 0.06\n"
    figures, messages = read_figures(text, "log")
    assert figures == {"iout_ua": [20.5, 20.6], "err_pct": [0.06]}
    assert messages == ["poibias.post bias: note: settled late"]


@pytest.mark.parametrize("line, message", [("iout_ua == 20.5", "line 2: garbled figure"),
                                           ("iout_ua = 2O.5", "line 2: garbled value"),
                                           ("iout_ua = inf", "line 2: not a finite value")])
def test_garbled_figures_fail(line, message):
    with pytest.raises(TableError, match=message):
        read_figures(f"err_pct = 0.06\n{line}\n", "log")
