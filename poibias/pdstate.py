# ================================================================================================
# pdstate.py   power-down supply current at one static pin state
# ================================================================================================
"""The power-down bench: `python3 -m poibias.pdstate`, from the repository root, as signoff's
command bench at one corner and pin state.

With PD high from the start, the supply ramps in 10 us and holds to 100 us
(benches/pd_state.sp), at the corner's supply and temperature, with EN0 to EN3 all at SIGNOFF_EN
(0 low, 1 high) and the code SIGNOFF_CODE. The macro runs twice: on every block's schematic
(ip/) and on the corner's netlist (the extracted blocks). ivdd_sch_na and ivdd_na are the supply
source's current in each, the mean over the last 10 us, which must match the 10 us before it
within 1%. A run that fails or cannot be read exits with status 1.
"""

from __future__ import annotations

import sys
from pathlib import Path

from poibias.measure import MeasureError, mean_over
from poibias.post import env, line
from poibias.spice import Deck, SpiceError, run
from poibias.trim import TrimError, bits

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("core", "mirror", "kick", "pd", "rdy")

END  = 100e-6
SPAN = 10e-6
FLAT = 0.01


def state(name: str) -> int:
    """A pin-state parameter, which signoff may print as a float ("18.0")."""
    text = env(name)
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None
    if value != int(value):
        raise MeasureError(f"{name} is not a whole number: {text!r}")
    return int(value)


def drive(pin: str, high: int) -> str:
    return f"R{pin:<6} {'VSRC' if high else '0':<6} {pin:<5} 10k"


def deck(cells: list[str], vdd: float, temp: float, en: int, code: int) -> Deck:
    """PD held high with every enable at `en` and the code `code`, under the cells given."""
    if en not in (0, 1):
        raise MeasureError(f"SIGNOFF_EN must be 0 or 1, not {en}")
    text = "\n".join([f"poibias in power-down: EN0 to EN3 at {en}, code {code}, {vdd:g} V, {temp:g} C",
                      f".include {env('SIGNOFF_HEADER')}",
                      *[f".include {cell}" for cell in cells],
                      f".temp {temp:g}",
                      f".param vdd={vdd:g}",
                      f".include {ROOT / 'benches' / 'pd_state.sp'}",
                      *[drive(f"EN{k}", en) for k in range(4)],
                      *[drive(f"TRIM{k}", b) for k, b in enumerate(bits(code))],
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=12", f"tran 100n {END:.9g} 0 1u",
                      "let ivdd = -i(vsup)", "wrdata pd_state.dat ivdd", ".endc", ".end", ""])
    return Deck("pd_state", text, ["pd_state.dat"])


def supply(wave: dict, label: str) -> float:
    """The mean supply current over the last SPAN, flat against the SPAN before it."""
    t, i = wave["time"], wave["ivdd"]
    last = mean_over(t, i, END - SPAN, END)
    before = mean_over(t, i, END - 2 * SPAN, END - SPAN)
    if not last > 0 or abs(last - before) > FLAT * last:
        raise MeasureError(f"{label}: the supply current has not settled "
                           f"({1e9 * before:.4g} then {1e9 * last:.4g} nA)")
    return last


def bench() -> list[str]:
    folder = Path(env("SIGNOFF_DIR"))
    vdd, temp = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))
    en, code = state("SIGNOFF_EN"), state("SIGNOFF_CODE")
    init = (f"setcs sourcepath = ( $sourcepath '{ROOT}' )",)
    builds = {"sch": [str(ROOT / "ip" / f"poibias_{block}.sp") for block in BLOCKS],
              "ext": [env("SIGNOFF_NETLIST")]}
    figures = {}
    for build, cells in builds.items():
        wave = run(deck(cells, vdd, temp, en, code), folder / build, init)["pd_state.dat"]
        figures[build] = supply(wave, build)
    return [line("ivdd_sch_na", 1e9 * figures["sch"]), line("ivdd_na", 1e9 * figures["ext"])]


def main() -> int:
    try:
        lines = bench()
    except (SpiceError, MeasureError, TrimError) as err:
        print(f"poibias.pdstate: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
