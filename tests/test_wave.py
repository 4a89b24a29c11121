"""Reading bench waveform files: the ngspice format, and every garbled input failing loudly."""

import numpy as np
import pytest

from poibias.wave import WaveError, read_wave


def test_reads_the_format_ngspice_writes(cases):
    w = read_wave(cases / "good.dat", required=("time", "pd", "io0"))
    assert list(w) == ["time", "pd", "io0", "v(b)"]
    assert np.array_equal(w["time"], [0.0, 1e-10, 2e-10])
    assert w["io0"][-1] == 2e-5 and w["v(b)"][-1] == 0.5


def test_reads_a_file_written_by_ngspice(cases):
    # tests/cases/ngspice_wrdata.cir, run with ngspice-45: an RC step, 10 k into 10 pF || 100 k
    w = read_wave(cases / "ngspice_wrdata.dat", required=("time", "pd", "io0", "v(b)"))
    assert len(w["time"]) > 10 and w["time"][-1] == pytest.approx(1e-6)
    final = 1.2 * 100 / 110 * (1 - np.exp(-1e-6 / (10e3 * 100 / 110 * 10e-12)))
    assert w["v(b)"][-1] == pytest.approx(final, rel=1e-3)
    assert w["io0"][-1] == pytest.approx(final / 100e3, rel=1e-3)


@pytest.mark.parametrize("name, message", [
    ("truncated.dat", "line 4: 2 values where the header names 4"),
    ("no_line_end.dat", "truncated: the last line has no line end"),
    ("non_numeric.dat", "line 3: column io0: not a number: '0.0000000e-0x'"),
    ("nan.dat", "line 3: column io0: nan is not a finite number"),
    ("inf.dat", "line 3: column v(b): -inf is not a finite number"),
    ("time_repeats.dat", "line 4: time does not increase"),
    ("time_back.dat", "line 4: time does not increase"),
    ("no_header.dat", "no header of vector names"),
    ("header_only.dat", "no data rows"),
])
def test_garbled_file_is_an_error(cases, name, message):
    with pytest.raises(WaveError, match=None) as err:
        read_wave(cases / name)
    assert message in str(err.value)


def test_missing_column_is_an_error(cases):
    with pytest.raises(WaveError, match="missing column\\(s\\): rdy io3"):
        read_wave(cases / "good.dat", required=("time", "rdy", "io0", "io3"))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        read_wave(tmp_path / "bias.dat")


def test_empty_file_is_an_error(tmp_path):
    (tmp_path / "bias.dat").write_text("\n \n")
    with pytest.raises(WaveError, match="empty file"):
        read_wave(tmp_path / "bias.dat")


def test_repeated_column_is_an_error(tmp_path):
    (tmp_path / "x.dat").write_text(" time io0 io0\n 0 1 2\n")
    with pytest.raises(WaveError, match="repeated column name"):
        read_wave(tmp_path / "x.dat")


def test_writer_round_trip(tmp_path, dat):
    t = np.linspace(0, 1e-6, 11)
    w = read_wave(dat(tmp_path / "x.dat", {"time": t, "io0": 2e-5 * t / 1e-6}))
    assert np.allclose(w["time"], t, rtol=1e-9) and np.allclose(w["io0"][-1], 2e-5)
