# ================================================================================================
# modelbench.py   the model fitted from block runs, against the macro
# ================================================================================================
"""The model bench: `python3 -m poibias.modelbench`, from the repository root, as signoff's
command bench at one corner.

The core and mirror (benches/model_blocks.sp) run on a grid of supply and temperature, and at the
default trim code and both end codes at the corner's supply and 27 C. All five blocks, each on
its own supply meter, wake once from PD high at the corner's own point (benches/model_wake.sp).
The model's card is fitted from those runs alone: the settled outputs, the current against the
code, the wake, the RDY share, the PD-high supply current and the overhead. The whole macro
(benches/bias.sp) and the fitted model (benches/model_va.sp) then settle at points off the grid,
the corner's own among them: err_pct is the largest difference of any output and ivdd_err_pct
that of the supply current, each in % of the macro's. Both also wake once from PD high at the
corner's point (benches/model_pdwake.sp), for the PD-high current and the RDY delay, and settle
at both end codes at 27 C (the macro on benches/trim_point.sp): code_err_pct is the largest
difference of any output there. The fitted parameters and each block's supply current print as
figures too. A simulation that fails, or a fit that is refused, exits with status 1.
"""

from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from poibias import fit, measure
from poibias.measure import MeasureError
from poibias.post import env, line
from poibias.spice import Deck, SpiceError, run
from poibias.trim import TrimError, bits, settle

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "poibias.osdi"

GRID_VDD = (1.10, 1.30)
GRID_TEMP = (-15.0, 10.0, 45.0, 80.0)
CHECKS = ((1.08, -20.0), (1.20, 27.0), (1.32, 85.0))
CODE_TEMP = 27.0
END_CODES = (0, 31)
JOBS = 2


def _number(name: str) -> float:
    text = env(name)
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is not a number: {text!r}") from None


# the device under test for benches that leave it to the model bench
MACRO = (".include ip/poibias_open.sp", ".include ip/poibias.sp", ".include benches/wires.inc",
         "XDUT VDD 0 PD IO0 IO1 IO2 IO3 RDY EN0 EN1 EN2 EN3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias",
         ".include benches/enables.inc", ".include benches/trim.inc")
MODEL = ("NDUT VDD 0 PD IO0 IO1 IO2 IO3 RDY EN0 EN1 EN2 EN3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 poibias_fit",
         ".include benches/enables.inc", ".include benches/trim.inc")
BLOCKS = ("core", "kick", "pd", "mirror", "rdy")
SPLIT = ("core", "kick", "pd", "rdy")           # the mirror's own share is leakage


def deck(bench: str, vdd: float, temp: float, output: str, card: Path | None = None,
         dut: tuple[str, ...] = (), code: int = fit.CODE_NOM) -> Deck:
    """A bench deck at one point and trim code, under signoff's header and the corner's cells."""
    lines = [f"poibias model bench: {bench} at {vdd:g} V, {temp:g} C, code {code}",
             f".include {env('SIGNOFF_HEADER')}",
             f".include {env('SIGNOFF_NETLIST')}",
             f".temp {temp:g}",
             f".param vdd={vdd:g}",
             ".param " + " ".join(f"trim{k}={b}" for k, b in enumerate(bits(code)))]
    if card is not None:
        lines.append(f".include {card}")
    lines.extend(dut)
    lines.append(f".include {ROOT / 'benches' / bench}")
    return Deck(Path(bench).stem, "\n".join(lines) + "\n", [output])


def simulate(jobs: list[tuple[str, Deck]], folder: Path) -> dict[str, dict]:
    """Run each (label, deck) in its own folder under `folder`; label -> the deck's waveform."""
    init = (f"setcs sourcepath = ( $sourcepath '{ROOT}' )", f"osdi {OSDI}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {label: pool.submit(run, d, folder / label, init) for label, d in jobs}
        return {label: next(iter(f.result().values())) for label, f in futures.items()}


def finals(wave: dict, label: str) -> list[float]:
    """The four outputs' settled values; a run that has not settled is an error."""
    values, issues = measure.run_finals(wave)
    if issues:
        raise MeasureError(f"{label}: " + "; ".join(str(issue) for issue in issues))
    return values


def card(settled: fit.Settled, wake: fit.Wake, rdy_share: float, supply: fit.Supply,
         i_overhead: float, code_k: tuple[float, float]) -> str:
    return (".model poibias_fit poibias"
            f" iout_nom={settled.iout_nom:.6e} tc1={settled.tc1:.6e} tc2={settled.tc2:.6e}"
            f" line={settled.line:.6e} line_tc={settled.line_tc:.6e}"
            f" vdd_nom={fit.VDD_NOM} temp_nom={fit.TEMP_NOM}"
            f" t_delay={wake.t_delay:.6e} tau={wake.tau:.6e} rdy_share={rdy_share:.6e}"
            f" i_overhead={i_overhead:.6e} i_pd={supply.i_pd:.6e} i_off={supply.i_off:.6e}"
            f" code_nom={fit.CODE_NOM} code_k1={code_k[0]:.6e} code_k2={code_k[1]:.6e}\n")


def supply_final(wave: dict, label: str) -> float:
    """The settled supply current of a bias run."""
    t = wave["time"]
    value, flat = measure.final_value(t, wave["ivdd"], float(t[-1]))
    if not flat or value <= 0:
        raise MeasureError(f"{label}: the supply current has not settled")
    return value


def pd_and_rdy(wave: dict, vdd: float) -> tuple[float, float]:
    """PD-high supply current and RDY delay of a model_pdwake run."""
    t, pd = wave["time"], wave["pd"]
    t_fall = fit.pd_fall(t, pd, vdd)
    return (fit.mean_between(t, wave["ivdd"], t_fall - fit.PD_SPAN, t_fall),
            fit.rdy_delay(t, pd, wave["rdy"], vdd))


def bench() -> list[str]:
    folder = Path(env("SIGNOFF_DIR"))
    vdd, temp = _number("SIGNOFF_VDD"), _number("SIGNOFF_TEMP")
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing (make model)")

    # ---- block runs, and the fit ---------------------------------------------------------------
    grid = [(v, t) for v in GRID_VDD for t in GRID_TEMP]
    runs = [(f"grid_{v:g}V_{t:g}C", deck("model_blocks.sp", v, t, "blocks.dat")) for v, t in grid]
    runs.append(("wake", deck("model_wake.sp", vdd, temp, "wake.dat")))
    codes = (END_CODES[0], fit.CODE_NOM, END_CODES[1])
    runs += [(f"code_{c}", deck("model_blocks.sp", vdd, CODE_TEMP, "blocks.dat", code=c))
             for c in codes]
    waves = simulate(runs, folder)

    points = []
    for (label, _), (v, t) in zip(runs, grid):
        points.append((v, t, float(np.mean(finals(waves[label], label)))))
    settled = fit.fit_settled(points)
    code_k = fit.fit_code([(c, float(np.mean(finals(waves[f"code_{c}"], f"code {c}"))))
                           for c in codes])

    w = waves["wake"]
    outputs = np.mean([w[name] for name in measure.OUTPUTS], axis=0)
    final, flat = measure.final_value(w["time"], outputs, float(w["time"][-1]))
    if not flat or final <= 0:
        raise MeasureError("wake: the outputs have not settled by the end of the run")
    wake = fit.fit_wake(w["time"], w["pd"], outputs / final, vdd)
    rdy_share = fit.fit_rdy_share(w["time"], w["pd"], w["rdy"], vdd, wake)
    supply = fit.fit_supply(w["time"], w["pd"], {name: w["i" + name] for name in BLOCKS},
                            [w[name] for name in measure.OUTPUTS], vdd)

    # The card's overhead is at vdd_nom and temp_nom, and the model scales it with the outputs
    i_overhead = (supply.overhead - supply.i_pd) * settled.iout_nom / settled.current(vdd, temp)
    fitted = folder / "poibias_fit.mod"
    fitted.write_text(card(settled, wake, rdy_share, supply, i_overhead, code_k))

    # ---- macro and model off the grid ----------------------------------------------------------
    runs = []
    for v, t in CHECKS:
        runs.append((f"macro_{v:g}V_{t:g}C", deck("bias.sp", v, t, "bias.dat")))
        runs.append((f"model_{v:g}V_{t:g}C", deck("model_va.sp", v, t, "bias.dat", fitted)))
    runs.append(("macro_pdwake", deck("model_pdwake.sp", vdd, temp, "pdwake.dat", dut=MACRO)))
    runs.append(("model_pdwake", deck("model_pdwake.sp", vdd, temp, "pdwake.dat", fitted,
                                      dut=MODEL)))
    runs += [(f"model_code_{c}", deck("model_va.sp", vdd, CODE_TEMP, "bias.dat", fitted, code=c))
             for c in END_CODES]
    waves = simulate(runs, folder)
    macro_codes = settle(list(END_CODES), vdd, CODE_TEMP, folder / "macro_codes")

    err = ivdd_err = 0.0
    for v, t in CHECKS:
        label = f"{v:g}V_{t:g}C"
        macro = finals(waves["macro_" + label], f"macro at {v:g} V, {t:g} C")
        model = finals(waves["model_" + label], f"model at {v:g} V, {t:g} C")
        for a, b in zip(model, macro):
            err = max(err, abs(a - b) / abs(b))
        macro = supply_final(waves["macro_" + label], f"macro at {v:g} V, {t:g} C")
        model = supply_final(waves["model_" + label], f"model at {v:g} V, {t:g} C")
        ivdd_err = max(ivdd_err, abs(model - macro) / macro)
    code_err = 0.0
    for c in END_CODES:
        macro = macro_codes[c]
        model = finals(waves[f"model_code_{c}"], f"model at code {c}")
        code_err = max(code_err, max(abs(a - b) / abs(b) for a, b in zip(model, macro)))
    macro_pd, macro_rdy = pd_and_rdy(waves["macro_pdwake"], vdd)
    model_pd, model_rdy = pd_and_rdy(waves["model_pdwake"], vdd)

    figures = {"err_pct": 100 * err,
               "ivdd_err_pct": 100 * ivdd_err,
               "pd_err_pct": 100 * abs(model_pd - macro_pd) / macro_pd,
               "rdy_err_ns": 1e9 * (model_rdy - macro_rdy),
               "code_err_pct": 100 * code_err,
               "code_k1": code_k[0],
               "code_k2": code_k[1],
               "iout_nom_ua": 1e6 * settled.iout_nom,
               "tc1_ppm": 1e6 * settled.tc1,
               "tc2_ppm": 1e6 * settled.tc2,
               "line_pct": 100 * settled.line,
               "line_tc_ppm": 1e6 * settled.line_tc,
               "fit_resid_pct": 100 * settled.residual,
               "t_delay_ns": 1e9 * wake.t_delay,
               "tau_ns": 1e9 * wake.tau,
               "rdy_share": rdy_share,
               "i_overhead_ua": 1e6 * i_overhead,
               "i_pd_na": 1e9 * supply.i_pd,
               "i_off_na": 1e9 * supply.i_off,
               **{f"ovh_{name}_ua": 1e6 * supply.blocks[name] for name in SPLIT}}
    return [line(name, value) for name, value in figures.items()]


def main() -> int:
    try:
        lines = bench()
    except (SpiceError, MeasureError, fit.FitError, TrimError) as err:
        print(f"poibias.modelbench: error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
