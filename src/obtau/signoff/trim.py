"""Production trim: the code a production test would choose, per process corner.

The test (datasheet): at 27 C and 1.2 V, apply a tone at 5 MHz and choose the trim code whose
output phase, against the input, is closest to the synthesized filter's phase there.  A test
at one frequency measures the filter's time scale (w0 = gm/C), which is what the code sets.
"""

from __future__ import annotations

import numpy as np

from .. import specification
from ..benches import ngspice
from ..cells import top
from ..design import synthesis
from .corners import Corner, library

F_TEST = 5e6  # Hz
PROCEDURE = ("at 27 C and 1.2 V, apply a differential tone at 5 MHz and set the trim code (trim3..trim0) "
             "whose output phase against the input is closest to the synthesized filter's phase at 5 MHz; "
             "the code sets the bias resistor and so the filter's time scale gm/C.")
POINTS = 51  # AC points from F_TEST/POINTS to F_TEST: enough to unwrap the phase


def _deck(src: str, c: Corner, code: int, options: str = "", nodeset: str | None = None) -> str:
    from ..benches import ac

    return ac.deck("trim probe", src, top.TOP, f".include {library(c)}", c.vdd, c.temp, options=options,
                   nodeset=top.nodeset() if nodeset is None else nodeset, trim=code,
                   sweep=(POINTS, F_TEST / POINTS, F_TEST))


def target_phase() -> float:
    t = specification.target()
    f = np.linspace(F_TEST / POINTS, F_TEST, POINTS)
    return float(np.unwrap(np.angle(synthesis().H(1j * f / t["f_norm_hz"])))[-1])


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
    want = target_phase()
    best: dict[tuple, tuple[float, int]] = {}
    for (key, code), r in zip(keys, runs):
        if r.name in failed:
            continue  # a probe that did not converge cannot be chosen
        f, h = ngspice.read_complex(r.folder / "ac.dat")
        err = abs(float(np.unwrap(np.angle(h))[-1]) - want)
        if key not in best or err < best[key][0]:
            best[key] = (err, code)
    missing = [k for _, k, _ in parts if k not in best]
    if missing:
        raise ngspice.SimError(f"production trim: no code converged for {missing} (see {runs[0].folder.parent})")
    return {k: v[1] for k, v in best.items()}
