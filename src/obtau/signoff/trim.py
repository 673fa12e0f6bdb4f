"""Production trim: the code a production test would choose, per process corner.

The test (datasheet): at 27 C and 1.2 V, apply a tone at 5 MHz and choose the trim code whose
output phase, against the input, is closest to the nominal part's phase there (the golden
phase, characterised on the centred typical part and printed in the datasheet).  A test at one
frequency measures the filter's time scale (C/gm), which is what the code sets.

Why the nominal part's phase and not the synthesized H(s)'s: besides the all-pass sections the
cells add a nearly constant delay (the section outputs' poles gL/Co, a few ns with the layout's
routing).  Held against the ideal phase, a one-tone test read that delay as a slow filter and
chose a faster code: more current and less delay swing (post-layout code 10, 535 uA, 88.6 %).
The delay shape, which the specification holds, is set at design time instead: the time scale
is centred (benches.ac.centre) with the two-tone shape reading phi(5 MHz) - 5 phi(1 MHz), which
is blind to any phase linear in frequency, so that the typical part has the synthesized delay
shape at the mid code; its one-tone phase there is the golden phase.
"""

from __future__ import annotations

import json

import numpy as np

from .. import specification
from ..benches import ngspice
from ..cells import top
from ..design import synthesis
from .corners import Corner, library

F_TEST = 5e6  # Hz, the test tone (and the upper tone of the design-time shape reading)
F_REF = 1e6  # Hz, the lower tone of the shape reading
PROCEDURE = ("at 27 C and 1.2 V, apply a differential tone at 5 MHz and set the trim code (trim3..trim0) "
             "whose output phase against the input is closest to the golden phase (the nominal part's phase "
             "at 5 MHz, below); the code sets the bias resistor and so the filter's time scale C/gm.")
POINTS = 50  # AC points F_TEST/POINTS, 2 F_TEST/POINTS, ... F_TEST (0.1 MHz steps: both tones on the grid)
GOLDEN = "golden_phase.json"  # beside the typical netlist (build/sim/tt): written by benches.ac.centre


def phase(f: np.ndarray, h: np.ndarray) -> float:
    """The one-tone reading: the output phase at F_TEST (rad, unwrapped from the sweep's lowest point)."""
    if abs(f[-1] - F_TEST) > 1e-6 * F_TEST:
        raise ValueError("the sweep does not end on the test tone")
    return float(np.unwrap(np.angle(h))[-1])


def shape(f: np.ndarray, h: np.ndarray) -> float:
    """The design-time shape reading from a sweep from F_TEST/POINTS to F_TEST:
    phi(F_TEST) - F_TEST/F_REF phi(F_REF) (rad)."""
    ph = np.unwrap(np.angle(h))
    i = int(np.argmin(np.abs(f - F_REF)))
    if abs(f[i] - F_REF) > 1e-6 * F_REF or abs(f[-1] - F_TEST) > 1e-6 * F_TEST:
        raise ValueError("the sweep does not hold both tones")
    return float(ph[-1] - F_TEST / F_REF * ph[i])


def golden_path(build=None):
    """Where the golden phase lives, under `build` (default: the benches' build folder)."""
    return (build or ngspice.BUILD) / "sim" / "tt" / GOLDEN


def write_golden(value: float, c_scale: float) -> None:
    golden_path().write_text(json.dumps({"phase_rad": value, "f_hz": F_TEST, "c_scale": c_scale,
                                         "ideal_phase_rad": ideal_phase()}, indent=1))


def golden() -> float:
    """The production test's target phase (rad): the centred typical part's at the mid code."""
    p = golden_path()
    if not p.exists():
        raise ngspice.SimError(f"no golden phase {p}: run `obtau sim` (make sim-tt) first")
    return float(json.loads(p.read_text())["phase_rad"])


def _deck(src: str, c: Corner, code: int, options: str = "", nodeset: str | None = None) -> str:
    from ..benches import ac

    return ac.deck("trim probe", src, top.TOP, f".include {library(c)}", c.vdd, c.temp, options=options,
                   nodeset=top.nodeset() if nodeset is None else nodeset, trim=code,
                   sweep=(POINTS, F_TEST / POINTS, F_TEST))


def sweep() -> np.ndarray:
    return np.linspace(F_TEST / POINTS, F_TEST, POINTS)


def _ideal():
    f = sweep()
    return f, synthesis().H(1j * f / specification.target()["f_norm_hz"])


def shape_target() -> float:
    """The synthesized filter's shape reading."""
    return shape(*_ideal())


def ideal_phase() -> float:
    """The synthesized filter's phase at the test tone (reported beside the golden phase)."""
    return phase(*_ideal())


def _parts(process: list[Corner], seeds: list[int] | None):
    cond = specification.conditions()
    if seeds is not None:
        mm = Corner("tt", "nom", "nom", cond["vdd_nom"], cond["temp_nom"], mismatch=True)
        return [(mm, s, f".options seed={s}") for s in seeds]
    return [(Corner(c.fet, c.res, c.cap, cond["vdd_nom"], cond["temp_nom"]), (c.fet, c.res, c.cap), "")
            for c in process]


def choose(process: list[Corner], progress=print, seeds: list[int] | None = None, src=None,
           nodeset: str | None = None, exhaustive: bool = False, one_thread: bool = True,
           options: str = "") -> dict[tuple, int]:
    """The production code for each process corner (fet, res, cap), tested at the nominal condition;
    with `seeds`, for each mismatch draw of the typical part instead (keys are the seeds).
    `src`: the part's netlist (default: the calibrated schematic); `nodeset` its starting point.

    The tester searches as a successive-approximation register: the phase at the test tone rises with
    the code (a higher code, a faster filter), so the first code whose phase reaches the golden phase is
    found in trim_bits probes, and the closer of it and the code below is taken (about 5 probes a part
    instead of 2^trim_bits).  `exhaustive` probes every code instead (the reference the test compares).
    `one_thread` False runs ngspice with the kit's spinit unchanged (the legacy engine of run.ENGINES);
    `options`: a line every probe carries besides a draw's seed (run.EXTRACTED_SOLVER)."""
    src = src or ngspice.BUILD / "sim" / "tt" / "obtau_est.spice"
    if not src.exists():
        raise ngspice.SimError(f"no netlist {src}: run `obtau sim` (make sim-tt) first")
    parts = _parts(process, seeds)
    want = golden()
    n = 2**top.TRIM_BITS
    err: dict[tuple, dict[int, float | None]] = {k: {} for _, k, _ in parts}

    def measure(todo: list[tuple]) -> None:
        runs = []
        for test, key, opts, code in todo:
            folder = ngspice.BUILD / "trim" / src.stem / f"{test.tag}{'_s' + str(key) if opts else ''}_c{code}"
            opts = "\n".join(o for o in (opts, options) if o)
            folder.mkdir(parents=True, exist_ok=True)
            runs.append(ngspice.Run(f"trim {test.name} {key} code {code}", folder,
                                    _deck(str(src.resolve()), test, code, opts, nodeset), one_thread))
        failed = set(ngspice.run_many(runs, progress=progress, tolerant=True))
        for (_, key, _, code), r in zip(todo, runs):  # a probe that did not converge cannot be chosen
            try:
                if r.name in failed:
                    raise ngspice.SimError(r.name)
                ngspice.physical_op(r.folder)
                err[key][code] = phase(*ngspice.read_complex(r.folder / "ac.dat")) - want
            except ngspice.SimError:
                err[key][code] = None

    if exhaustive:
        progress(f"production trim: {len(parts) * n} probes ({len(parts)} parts x {n} codes)")
        measure([(t, k, o, c) for t, k, o in parts for c in range(n)])
    else:
        progress(f"production trim: successive approximation, {len(parts)} parts, at most {top.TRIM_BITS + 2} rounds")
        lo = {k: 0 for _, k, _ in parts}  # the answer lies in [lo, hi]: the first code with phase >= golden
        hi = {k: n for _, k, _ in parts}  # (n: none reaches it)
        for _ in range(top.TRIM_BITS + 1):  # n + 1 possible answers: at most trim_bits + 1 halvings
            todo = [(t, k, o, (lo[k] + hi[k]) // 2) for t, k, o in parts if 0 <= lo[k] < hi[k]]
            measure([x for x in todo if x[3] not in err[x[1]]])
            for _, k, _, c in todo:
                e = err[k][c]
                if e is None:  # a probe that did not converge: fall back to every code of this part
                    lo[k] = hi[k] = -1
                elif e >= 0:
                    hi[k] = c
                else:
                    lo[k] = c + 1
        todo = []
        for t, k, o in parts:
            cands = range(n) if lo[k] < 0 else [c for c in (hi[k] - 1, hi[k]) if 0 <= c < n]
            todo += [(t, k, o, c) for c in cands if c not in err[k]]
        measure(todo)
    best = {}
    for key, e in err.items():
        ok = {c: abs(v) for c, v in e.items() if v is not None}
        if ok:
            best[key] = min(ok, key=lambda c: (ok[c], c))
    missing = [k for _, k, _ in parts if k not in best]
    if missing:
        raise ngspice.SimError(f"production trim: no code converged for {missing}")
    return best


# The successive-approximation search (choose) assumes the reading rises with the code.  The trim DAC
# counts as monotonic when every step is at least MIN_STEP of the mean step (a differential
# nonlinearity above -0.8 LSB).  On the netlist with resistance the bias resistor's n-diffusion heads,
# one contact each at 0.5 um, made the code-7-to-8 step negative; at 1 um it is about 0.3 of the mean.
MIN_STEP = 0.2


def code_scan(src, folder, nodeset: str | None = None, options: str = "", progress=print) -> list[float]:
    """The one-tone reading (rad) of the typical part (netlist `src`) at every trim code, all probes in
    parallel: the DAC as the production test sees it."""
    from .corners import typical

    runs = []
    for code in range(2**top.TRIM_BITS):
        sub = folder / f"c{code}"
        sub.mkdir(parents=True, exist_ok=True)
        runs.append(ngspice.Run(f"trim scan code {code}", sub, _deck(str(src.resolve()), typical(), code, options,
                                                                     nodeset)))
    ngspice.run_many(runs, progress=progress)
    out = []
    for r in runs:
        ngspice.physical_op(r.folder)
        out.append(phase(*ngspice.read_complex(r.folder / "ac.dat")))
    return out


def dac_steps(readings: list[float]) -> dict:
    """The steps of a code scan in units of its mean step: the smallest (monotonic when > 0) and whether
    it meets MIN_STEP."""
    steps = np.diff(np.asarray(readings))
    mean = float(np.mean(steps))
    rel = steps / mean
    return {"mean_step_deg": float(np.degrees(mean)), "min_step": float(rel.min()), "at_code": int(np.argmin(rel)) + 1,
            "max_step": float(rel.max()), "monotonic": bool(mean > 0 and rel.min() > 0),
            "ok": bool(mean > 0 and rel.min() >= MIN_STEP)}


def probe(src, folder, code: int | None = None, nodeset: str | None = None) -> tuple[np.ndarray, np.ndarray]:
    """The test sweep of the typical part (netlist `src`) at `code` (default: the mid code): (f, H)."""
    from .corners import typical

    folder.mkdir(parents=True, exist_ok=True)
    code = top.TRIM_MID if code is None else code
    run = ngspice.Run(f"trim probe code {code}", folder, _deck(str(src.resolve()), typical(), code, "", nodeset))
    ngspice.run(run)
    return ngspice.read_complex(folder / "ac.dat")
