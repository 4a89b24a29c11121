# ================================================================================================
# test_trim.py   trim search on known answers
# ================================================================================================
import math

import pytest

from poibias import trim
from poibias.trim import TrimError


def macro(scale, spread=(1.0, 1.0, 1.0, 1.0)):
    """A macro whose outputs follow the resistor law, `scale` times the design at every code."""
    def current(code):
        return 20.9e-6 * scale * (trim.resistance(trim.DEFAULT) / trim.resistance(code)) ** 1.6

    calls = []

    def measure_codes(codes):
        calls.append(list(codes))
        return {c: [current(c) * s for s in spread] for c in codes}
    return current, measure_codes, calls


def best_code(current):
    return min(trim.CODES, key=lambda c: abs(current(c) / trim.TARGET - 1))


@pytest.mark.parametrize("scale", [0.80, 0.87, 1.0, 1.12, 1.19])
def test_search_finds_the_nearest_code(scale):
    current, measure_codes, calls = macro(scale)
    first = measure_codes([trim.DEFAULT])
    code, measured = trim.search(measure_codes, current(trim.DEFAULT), first)
    assert code == best_code(current)
    assert code - 1 in measured or code == 0
    assert code + 1 in measured or code == 31
    assert len(calls) <= 3


def test_search_walks_when_the_prediction_is_off():
    # The law's exponent is 1.55 and this macro's is 1.6, and it sits 15% low as well
    current, measure_codes, calls = macro(0.85)
    code, _ = trim.search(measure_codes, current(trim.DEFAULT) * 1.08)
    assert code == best_code(current)


def test_search_takes_the_worst_output():
    current, measure_codes, _ = macro(1.0, spread=(1.0, 1.0, 1.0, 1.03))
    code, measured = trim.search(measure_codes, current(trim.DEFAULT))
    assert code == min(measured, key=lambda c: max(abs(current(c) * s / trim.TARGET - 1)
                                                   for s in (1.0, 1.03)))


def test_search_stops_at_the_end_codes():
    current, measure_codes, _ = macro(0.5)
    code, _ = trim.search(measure_codes, current(trim.DEFAULT))
    assert code == 31


def test_a_garbled_run_is_refused():
    _, measure_codes, _ = macro(1.0)

    def garbled(codes):
        got = measure_codes(codes)
        got[codes[0]] = [20e-6, math.nan, 20e-6, 20e-6]
        return got
    with pytest.raises(TrimError, match="four positive output currents"):
        trim.search(garbled, 20.9e-6)


def test_a_missing_run_is_refused():
    _, measure_codes, _ = macro(1.0)

    def missing(codes):
        got = measure_codes(codes)
        del got[codes[-1]]
        return got
    with pytest.raises(TrimError, match="did not return codes"):
        trim.search(missing, 20.9e-6)


def test_no_current_at_the_default_code_is_refused():
    with pytest.raises(TrimError, match="no current"):
        trim.predict(0.0)
    with pytest.raises(TrimError, match="outside 0 to 31"):
        trim.bits(32)


def test_slot_finals_reads_each_slot():
    import numpy as np
    codes = [17, 18, 19]
    t = np.linspace(0, trim.slots(codes)[-1][1], 4001)
    level = np.select([t <= s[1] for s in trim.slots(codes)], [19e-6, 20e-6, 21e-6])
    wave = {"time": t, **{f"io{k}": level for k in range(4)}}
    finals = trim.slot_finals(wave, codes)
    assert [round(finals[c][0] * 1e6, 6) for c in codes] == [19.0, 20.0, 21.0]


def test_slot_finals_refuses_an_unsettled_slot():
    import numpy as np
    codes = [18]
    t = np.linspace(0, trim.slots(codes)[-1][1], 1001)
    wave = {"time": t, **{f"io{k}": 20e-6 * (1 + t / t[-1]) for k in range(4)}}
    with pytest.raises(TrimError, match="has not settled"):
        trim.slot_finals(wave, codes)
