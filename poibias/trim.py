# ================================================================================================
# trim.py   trim search for the outputs' 20 uA
# ================================================================================================
"""The trim search: `python3 -m poibias.trim`, from the repository root, as signoff's command
bench at one corner or sample.

At the corner's process and supply and at 27 C, the macro (benches/trim_point.sp) settles at the
default code. The code that the resistor law predicts for 20 uA is then measured with its two
neighbours in one run that steps the code from slot to slot, and the search walks on, two codes
a run, while the best code measured is not flanked by worse ones. Every run holds the same devices
and seed, so a mismatch sample stays the same sample. The chosen code is the one whose worst output is nearest 20 uA. It prints the code, each
trimmed output, the worst output's error and the number of codes measured. A run that fails or
cannot be read exits with status 1. With --sweep it settles every code in one run instead, at the
corner's own temperature, for the datasheet's code table.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path
from typing import Callable

from poibias import measure
from poibias.fit import CODE_NOM
from poibias.measure import MeasureError
from poibias.post import env, line
from poibias.spice import Deck, SpiceError, run

ROOT = Path(__file__).resolve().parent.parent

TARGET   = 20e-6
DEFAULT  = CODE_NOM
CODES    = range(32)
TEMP     = 27.0
SESSIONS = 4        # after the default code's own run

# Resistor law for the prediction only, from the core's sizes
EXPONENT = 1.55                                  # output current against R at the core's density
FIXED    = 3 * 2115.0 + 817.0                    # ohm, XRA to XRD
SEGMENTS = (112.4, 206.0, 387.0, 748.0, 1468.0)  # ohm, shorted by TRIM0 to TRIM4
SWITCH   = 30.0                                  # ohm, a switch's on-resistance at 27 C

Measure = Callable[[list[int]], dict[int, list[float]]]


class TrimError(Exception):
    """A search that cannot give a code: a missing or garbled run, or no minimum found."""


def bits(code: int) -> list[int]:
    if code not in CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES[-1]}")
    return [(code >> k) & 1 for k in range(5)]


def resistance(code: int) -> float:
    return FIXED + sum(r * SWITCH / (r + SWITCH) if on else r
                       for r, on in zip(SEGMENTS, bits(code)))


def predict(i_default: float) -> int:
    """The code whose predicted current is nearest TARGET, from the outputs' mean at DEFAULT."""
    if not (math.isfinite(i_default) and i_default > 0):
        raise TrimError(f"the default code gave no current ({i_default!r} A)")
    return min(CODES, key=lambda c: abs(i_default * (resistance(DEFAULT) / resistance(c))
                                        ** EXPONENT - TARGET))


def worst(outputs: list[float]) -> float:
    """The largest |output / TARGET - 1| of one code's outputs; garbled values are errors."""
    if len(outputs) != 4 or not all(math.isfinite(i) and i > 0 for i in outputs):
        raise TrimError(f"a code needs four positive output currents, got {outputs!r}")
    return max(abs(i / TARGET - 1) for i in outputs)


def choose(measured: dict[int, list[float]]) -> int:
    return min(measured, key=lambda c: (worst(measured[c]), c))


def search(measure_codes: Measure, i_default: float,
           measured: dict[int, list[float]] | None = None) -> tuple[int, dict[int, list[float]]]:
    """The chosen code and every code measured. `measure_codes` settles the macro at each code of
    a list in one session and returns code -> the four outputs."""
    measured = dict(measured or {})
    code = predict(i_default)
    todo = [c for c in (code - 1, code, code + 1) if c in CODES and c not in measured]
    for _ in range(SESSIONS):
        if todo:
            got = measure_codes(todo)
            missing = [c for c in todo if c not in got]
            if missing:
                raise TrimError(f"the session did not return codes {missing}")
            measured.update({c: got[c] for c in todo})
        best = choose(measured)
        todo = [c for c in (best - 1, best + 1) if c in CODES and c not in measured]
        if not todo:
            return best, measured
        # Walking: two codes a session in the direction that improves
        step = todo[0] - best
        todo += [c for c in (best + 2 * step,) if c in CODES and c not in measured]
    raise TrimError(f"no code flanked by worse ones after {SESSIONS} sessions")


# ---- simulation ---------------------------------------------------------------------------------

FIRST = 16e-6       # the first code's slot: supply ramp, wake and settling
SLOT  = 8e-6        # each further code's slot: settling after the code steps
EDGE  = 2e-9


def slots(codes: list[int]) -> list[tuple[float, float]]:
    """(start, end) of each code's slot in one run."""
    ends = [FIRST + SLOT * k for k in range(len(codes))]
    return [(0.0 if k == 0 else ends[k - 1], end) for k, end in enumerate(ends)]


def session_deck(codes: list[int], vdd: float, temp: float = TEMP) -> Deck:
    """One run that steps through `codes`, one slot each, so the loop wakes only once."""
    if not codes:
        raise TrimError("a session needs at least one code")
    sources = []
    for k in range(5):
        points = []
        for code, (start, end) in zip(codes, slots(codes)):
            level = bits(code)[k]
            points += [f"{start + EDGE if start else 0:.9g} {level}", f"{end:.9g} {level}"]
        sources.append(f"VTS{k}    TS{k}    0     pwl({' '.join(points)})")
    end = slots(codes)[-1][1]
    text = "\n".join([f"poibias macro at codes {' '.join(map(str, codes))}, {vdd:g} V, {temp:g} C",
                      f".include {env('SIGNOFF_HEADER')}",
                      f".include {env('SIGNOFF_NETLIST')}",
                      f".temp {temp:g}",
                      f".param vdd={vdd:g}",
                      f".include {ROOT / 'benches' / 'trim_point.sp'}",
                      *sources,
                      ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=12", f"tran 10n {end:.9g} 0 0.2u",
                      *[f"let io{k} = i(vm{k})" for k in range(4)],
                      "wrdata trim.dat io0 io1 io2 io3", ".endc", ".end", ""])
    return Deck("trim", text, ["trim.dat"])


def slot_finals(wave: dict, codes: list[int]) -> dict[int, list[float]]:
    """Each code's four outputs, the means over the last 5 us of its slot, flat within 0.2%."""
    t = wave["time"]
    result = {}
    for code, (_, end) in zip(codes, slots(codes)):
        values = []
        for name in measure.OUTPUTS:
            value, flat = measure.final_value(t, wave[name], end)
            if not flat:
                raise TrimError(f"code {code}: {name} has not settled by the end of its slot")
            values.append(value)
        result[code] = values
    return result


def settle(codes: list[int], vdd: float, temp: float, folder: Path) -> dict[int, list[float]]:
    """One run through `codes` in `folder`: code -> its four settled outputs."""
    waves = run(session_deck(codes, vdd, temp), folder,
                (f"setcs sourcepath = ( $sourcepath '{ROOT}' )",))
    return slot_finals(waves["trim.dat"], codes)


def simulator(folder: Path, vdd: float) -> Measure:
    sessions = iter(range(1, 100))

    def measure_codes(codes: list[int]) -> dict[int, list[float]]:
        return settle(codes, vdd, TEMP, folder / f"session_{next(sessions)}")
    return measure_codes


def bench() -> list[str]:
    measure_codes = simulator(Path(env("SIGNOFF_DIR")), float(env("SIGNOFF_VDD")))
    first = measure_codes([DEFAULT])
    worst(first[DEFAULT])
    code, measured = search(measure_codes, sum(first[DEFAULT]) / 4, first)
    outputs = measured[code]
    return ([line("code", code)] + [line("iout_ua", 1e6 * i) for i in outputs]
            + [line("err_pct", 100 * worst(outputs)), line("codes", len(measured))])


def sweep() -> list[str]:
    """Every code in one run at the corner's supply and temperature, for the datasheet: writes
    codes.csv (code, the four outputs in uA) in the run folder and prints each code's mean."""
    folder = Path(env("SIGNOFF_DIR"))
    codes = list(CODES)
    finals = settle(codes, float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), folder / "sweep")
    rows = ["code,iout0_ua,iout1_ua,iout2_ua,iout3_ua"]
    rows += [",".join([str(c)] + [f"{1e6 * i:.6g}" for i in finals[c]]) for c in codes]
    (folder / "codes.csv").write_text("\n".join(rows) + "\n")
    return [line(f"code{c:02d}_ua", 1e6 * sum(finals[c]) / 4) for c in codes]


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--sweep"]):
        print("usage: python3 -m poibias.trim [--sweep]", file=sys.stderr)
        return 2
    try:
        lines = sweep() if argv else bench()
    except (SpiceError, MeasureError, TrimError, ValueError) as err:
        print(f"poibias.trim: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
