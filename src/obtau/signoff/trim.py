"""Production trim: the code a production test would choose, per process corner.

The test (datasheet): at 27 C and 1.2 V, measure the output phase against the input at 1 MHz
and at 5 MHz, and choose the trim code whose delay-shape reading, phi(5 MHz) - 5 phi(1 MHz),
is closest to the synthesized filter's.

Why this reading and not the phase at one tone: the specification holds the delay swing and its
linearity, not the absolute delay.  Anything in series with the all-pass sections that only adds
a nearly constant delay (the sections' output poles gL/Co, a few ns) shifts the phase at one tone
by w * delay, and a one-tone test reads that as a slow filter and picks a faster code: more
current and less delay swing.  phi(f2) - (f2/f1) phi(f1) is blind to any phase linear in
frequency, and for the all-pass it grows with the square of the time scale C/gm that the code
sets.
"""

from __future__ import annotations

import numpy as np

from .. import specification
from ..benches import ngspice
from ..cells import top
from ..design import synthesis
from .corners import Corner, library

F_TEST = 5e6  # Hz, the upper tone
F_REF = 1e6  # Hz, the lower tone
PROCEDURE = ("at 27 C and 1.2 V, measure the output phase against the input (differential tones) at 1 MHz and at "
             "5 MHz and set the trim code (trim3..trim0) whose reading phi(5 MHz) - 5 phi(1 MHz) is closest to the "
             "synthesized filter's; the reading ignores a constant delay and measures the delay's slope, which "
             "the code sets through the bias resistor and so the filter's time scale C/gm.")
POINTS = 50  # AC points F_TEST/POINTS, 2 F_TEST/POINTS, ... F_TEST (0.1 MHz steps: both tones on the grid)


def reading(f: np.ndarray, h: np.ndarray) -> float:
    """The test's reading from a sweep from F_TEST/POINTS to F_TEST: phi(F_TEST) - F_TEST/F_REF phi(F_REF)
    (rad, phase unwrapped from the lowest point)."""
    ph = np.unwrap(np.angle(h))
    i = int(np.argmin(np.abs(f - F_REF)))
    if abs(f[i] - F_REF) > 1e-6 * F_REF or abs(f[-1] - F_TEST) > 1e-6 * F_TEST:
        raise ValueError("the sweep does not hold both test tones")
    return float(ph[-1] - F_TEST / F_REF * ph[i])


def _deck(src: str, c: Corner, code: int, options: str = "", nodeset: str | None = None) -> str:
    from ..benches import ac

    return ac.deck("trim probe", src, top.TOP, f".include {library(c)}", c.vdd, c.temp, options=options,
                   nodeset=top.nodeset() if nodeset is None else nodeset, trim=code,
                   sweep=(POINTS, F_TEST / POINTS, F_TEST))


def sweep() -> np.ndarray:
    return np.linspace(F_TEST / POINTS, F_TEST, POINTS)


def target() -> float:
    """The synthesized filter's reading."""
    f = sweep()
    return reading(f, synthesis().H(1j * f / specification.target()["f_norm_hz"]))


def choose(process: list[Corner], progress=print, seeds: list[int] | None = None, src=None,
           nodeset: str | None = None) -> dict[tuple, int]:
    """The production code for each process corner (fet, res, cap), tested at the nominal condition;
    with `seeds`, for each mismatch draw of the typical part instead (keys are the seeds).
    `src`: the part's netlist (default: the calibrated schematic); `nodeset` its starting point."""
    cond = specification.conditions()
    src = src or ngspice.BUILD / "sim" / "tt" / "obtau_est.spice"
    if not src.exists():
        raise ngspice.SimError(f"no netlist {src}: run `obtau sim` (make sim-tt) first")
    runs, keys = [], []
    parts = [(Corner(c.fet, c.res, c.cap, cond["vdd_nom"], cond["temp_nom"]), (c.fet, c.res, c.cap), "")
             for c in process]
    if seeds is not None:
        mm = Corner("tt", "nom", "nom", cond["vdd_nom"], cond["temp_nom"], mismatch=True)
        parts = [(mm, s, f".options seed={s}") for s in seeds]
    for test, key, opts in parts:
        for code in range(2**top.TRIM_BITS):
            folder = ngspice.BUILD / "trim" / src.stem / f"{test.tag}{'_s' + str(key) if opts else ''}_c{code}"
            folder.mkdir(parents=True, exist_ok=True)
            runs.append(ngspice.Run(f"trim {test.name} {key} code {code}", folder,
                                    _deck(str(src.resolve()), test, code, opts, nodeset)))
            keys.append((key, code))
    progress(f"production trim: {len(runs)} probes ({len(parts)} parts x {2**top.TRIM_BITS} codes)")
    failed = set(ngspice.run_many(runs, progress=progress, tolerant=True))
    want = target()
    best: dict[tuple, tuple[float, int]] = {}
    for (key, code), r in zip(keys, runs):
        if r.name in failed:
            continue  # a probe that did not converge cannot be chosen
        err = abs(reading(*ngspice.read_complex(r.folder / "ac.dat")) - want)
        if key not in best or err < best[key][0]:
            best[key] = (err, code)
    missing = [k for _, k, _ in parts if k not in best]
    if missing:
        raise ngspice.SimError(f"production trim: no code converged for {missing} (see {runs[0].folder.parent})")
    return {k: v[1] for k, v in best.items()}


def probe(src, folder, code: int | None = None, nodeset: str | None = None) -> float:
    """The production test's reading on the typical part (netlist `src`) at `code` (default: the mid code)."""
    from .corners import typical

    folder.mkdir(parents=True, exist_ok=True)
    code = top.TRIM_MID if code is None else code
    run = ngspice.Run(f"trim probe code {code}", folder, _deck(str(src.resolve()), typical(), code, "", nodeset))
    ngspice.run(run)
    return reading(*ngspice.read_complex(folder / "ac.dat"))
