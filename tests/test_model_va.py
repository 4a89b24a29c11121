# ================================================================================================
# test_model_va.py   the compiled Verilog-A model against its own equations
# ================================================================================================
import math

import numpy as np
import pytest

from poibias.modelbench import OSDI
from poibias.spice import Deck, run

# Default card, except for the two wake terms, which are set well apart to catch a swap.
T_DELAY, TAU = 0.2e-6, 0.5e-6
T_FALL, T_RISE = 5e-6, 12e-6
T_EN_OFF, T_EN_ON = 9e-6, 10e-6
K1, K2 = 0.01, -2e-4      # code 31 (every TRIM pin high) is 13 codes above the default
DECK = f"""poibias model known answers
.model card poibias t_delay={T_DELAY} tau={TAU} tc1=5e-3 line=0.1 code_k1={K1} code_k2={K2}
VSUP    VDD    0     1.2
VPD     PD     0     pwl(0 1.2 {T_FALL} 1.2 {T_FALL + 1e-9} 0 {T_RISE} 0 {T_RISE + 1e-9} 1.2)
VEN3    EN3    0     pwl(0 1.2 {T_EN_OFF} 1.2 {T_EN_OFF + 1e-9} 0 {T_EN_ON} 0 {T_EN_ON + 1e-9} 1.2)
NDUT    VDD    0     PD    IO0   IO1   IO2   IO3   RDY   VDD   VDD   VDD   EN3   VDD   VDD   VDD   VDD   VDD   card
RL0     IO0    0     10k
RL1     IO1    0     10k
RL2     IO2    0     10k
RL3     IO3    0     10k
CRDY    RDY    0     20f
.temp 47
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 14u
let io0 = v(io0) / 10k
let io3 = v(io3) / 10k
let ivdd = -i(vsup)
wrdata model.dat pd rdy io0 io3 ivdd
.endc
.end
"""


@pytest.fixture(scope="module")
def wave(tmp_path_factory):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    folder = tmp_path_factory.mktemp("model")
    return run(Deck("model", DECK, ["model.dat"]), folder, (f"osdi {OSDI}",))["model.dat"]


def at(w, name, t):
    return float(np.interp(t, w["time"], w[name]))


def test_settled_current_follows_supply_and_temperature(wave):
    expected = 20e-6 * (1 + 5e-3 * 20) * math.exp(K1 * 13 + K2 * 13 ** 2)
    assert at(wave, "io0", T_RISE - 0.1e-6) == pytest.approx(expected, rel=1e-3)
    assert at(wave, "io3", T_RISE - 0.1e-6) == pytest.approx(expected, rel=1e-3)


def test_wake_is_first_order_after_the_delay(wave):
    final = at(wave, "io0", T_RISE - 0.1e-6)
    t = wave["time"]
    share = wave["io0"] / final
    t50 = t[np.argmax((t > T_FALL) & (share > 0.5))] - T_FALL
    t90 = t[np.argmax((t > T_FALL) & (share > 0.9))] - T_FALL
    assert t50 == pytest.approx(T_DELAY + TAU * math.log(2), rel=0.03)
    assert t90 == pytest.approx(T_DELAY + TAU * math.log(10), rel=0.03)


def test_rdy_rises_at_its_share_and_falls_in_pd(wave):
    t = wave["time"]
    t_rdy = t[np.argmax((t > T_FALL) & (wave["rdy"] > 0.6))] - T_FALL
    assert t_rdy == pytest.approx(T_DELAY + TAU * math.log(20), rel=0.03)
    assert at(wave, "rdy", T_FALL - 0.1e-6) < 1e-3
    assert at(wave, "rdy", T_RISE + 0.5e-6) < 1e-3


def test_pd_high_leaves_the_off_current(wave):
    assert at(wave, "io0", T_FALL - 0.1e-6) == pytest.approx(1e-9, rel=0.05)
    assert at(wave, "io0", T_RISE + 0.5e-6) == pytest.approx(1e-9, rel=0.05)
    assert at(wave, "ivdd", T_FALL - 0.1e-6) == pytest.approx(50e-9 + 4e-9, rel=0.05)


def test_a_disabled_output_moves_its_current_to_vss(wave):
    settled = at(wave, "io3", T_EN_OFF - 0.1e-6)
    supply = at(wave, "ivdd", T_EN_OFF - 0.1e-6)
    assert at(wave, "io3", T_EN_ON - 0.1e-6) == pytest.approx(1e-9, rel=0.05)
    assert at(wave, "io0", T_EN_ON - 0.1e-6) == pytest.approx(settled, rel=1e-3)
    assert at(wave, "ivdd", T_EN_ON - 0.1e-6) == pytest.approx(supply, rel=1e-3)
    assert at(wave, "io3", T_RISE - 0.1e-6) == pytest.approx(settled, rel=1e-3)
