# ================================================================================================
# test_table.py   the project's CSV reader
# ================================================================================================
import pytest

from poibias.table import TableError, read_csv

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
