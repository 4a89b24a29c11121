# ================================================================================================
# test_pdstate.py   power-down bench: deck, pin states and settling on known answers
# ================================================================================================
import numpy as np
import pytest

from poibias import pdstate
from poibias.measure import MeasureError


@pytest.fixture
def header(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))


def wave(last, before):
    t = np.linspace(0.0, pdstate.END, 1001)
    return {"time": t, "ivdd": np.where(t > pdstate.END - pdstate.SPAN, last, before)}


def test_the_deck_drives_every_pin_as_asked(header):
    text = pdstate.deck(["cells.spice"], 1.32, 85.0, 0, 18).text
    for k in range(4):
        assert f"REN{k}    0      EN{k}   10k" in text
    for k, high in enumerate((0, 1, 0, 0, 1)):
        assert f"RTRIM{k}  {'VSRC' if high else '0':<6} TRIM{k} 10k" in text
    assert ".include cells.spice" in text and ".temp 85" in text
    text = pdstate.deck(["cells.spice"], 1.32, 85.0, 1, 31).text
    assert all(f"REN{k}    VSRC   EN{k}   10k" in text for k in range(4))
    assert all(f"RTRIM{k}  VSRC   TRIM{k} 10k" in text for k in range(5))


def test_a_state_outside_the_pins_is_refused(header, monkeypatch):
    with pytest.raises(MeasureError):
        pdstate.deck(["cells.spice"], 1.32, 85.0, 2, 18)
    monkeypatch.setenv("SIGNOFF_EN", "0.5")
    with pytest.raises(MeasureError):
        pdstate.state("SIGNOFF_EN")
    monkeypatch.setenv("SIGNOFF_EN", "1.0")
    assert pdstate.state("SIGNOFF_EN") == 1


def test_the_supply_is_the_last_span_once_flat():
    assert pdstate.supply(wave(60e-9, 60.3e-9), "x") == pytest.approx(60e-9, rel=1e-3)


@pytest.mark.parametrize("last, before", [(60e-9, 62e-9), (0.0, 0.0), (-5e-9, -5e-9)])
def test_a_drifting_or_empty_supply_is_refused(last, before):
    with pytest.raises(MeasureError):
        pdstate.supply(wave(last, before), "x")
