"""Run plain ngspice decks on the IHP SG13G2 kit and read their `wrdata` output.

A deck is written into a scratch folder with the kit's `.spiceinit` beside it and run as
`ngspice -b` with PDK=ihp-sg13g2 (the `.spiceinit` loads the PSP OSDI models from there).
Anything that stops a result from being read is an error: a missing kit, a non-zero exit,
an error line in the log, a missing or empty output file, a short row, NaN.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from poibias.wave import WaveError, read_wave

PDK = "ihp-sg13g2"

# Log lines that mean the run cannot be trusted even when ngspice exits 0.
_FATAL = re.compile(
    r"(^|\W)(error|fatal|aborted|timestep too small|singular matrix|"
    r"no such vector|can't find|cannot find|could not find|unknown (subckt|model|parameter))",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    """A deck did not run, or its output could not be read."""


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}


def number(text: str) -> float:
    """A SPICE number with an optional scale suffix ("10u", "1meg", "2.5e-9"); ValueError if it
    is not one, or not finite."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def kit() -> Path:
    """The kit folder, `$PDK_ROOT/ihp-sg13g2`; an error when it is not there."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / PDK
    init = path / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"no kit at {path} (missing {init})")
    return path


def models() -> Path:
    """The kit's ngspice model folder (cornerMOSlv.lib, cornerRES.lib, cornerCAP.lib)."""
    return kit() / "libs.tech" / "ngspice" / "models"


@dataclass
class Deck:
    """One deck: its name (file stem), its text, and the `wrdata` files it writes."""

    name: str
    text: str
    outputs: list[str] = field(default_factory=list)


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Read a file written with `wr_singlescale` and `wr_vecnames` (the product's reader,
    `poibias.wave.read_wave`); any fault in it is a SpiceError here."""
    try:
        return read_wave(path)
    except WaveError as exc:
        raise SpiceError(str(exc)) from None


def run(deck: Deck, workdir: Path,
        init: tuple[str, ...] = ()) -> dict[str, dict[str, np.ndarray]]:
    """Write and run one deck in `workdir`, with `init` lines added to the kit's `.spiceinit`;
    return output file name -> vectors."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    kit_init = (kit() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (workdir / ".spiceinit").write_text("\n".join([kit_init, "set num_threads=1", *init, ""]))
    for out in deck.outputs:
        (workdir / out).unlink(missing_ok=True)
    sp = workdir / f"{deck.name}.sp"
    sp.write_text(deck.text)
    env = dict(os.environ, PDK=PDK, OMP_NUM_THREADS="1")
    proc = subprocess.run(
        ["ngspice", "-b", sp.name],
        cwd=workdir,
        env=env,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        check=False,
    )
    log = proc.stdout + proc.stderr
    (workdir / f"{deck.name}.log").write_text(log)
    bad = [ln for ln in log.splitlines() if _FATAL.search(ln)]
    if proc.returncode != 0 or bad:
        detail = "\n".join(bad[:10]) or log[-2000:]
        raise SpiceError(
            f"{deck.name}: ngspice exit {proc.returncode}; see {workdir / deck.name}.log\n{detail}"
        )
    return {out: read_wrdata(workdir / out) for out in deck.outputs}


def run_all(decks: list[Deck], workdir: Path, jobs: int = 2,
            init: tuple[str, ...] = ()) -> dict[str, dict]:
    """Run decks, at most `jobs` (1 or 2) ngspice at a time; deck name -> its outputs."""
    if jobs not in (1, 2):
        raise ValueError("jobs must be 1 or 2")
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError(f"deck names repeat: {names}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {d.name: pool.submit(run, d, workdir, init) for d in decks}
        return {name: fut.result() for name, fut in futures.items()}
