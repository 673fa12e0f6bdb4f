"""Every bench at a set of conditions: the sign-off matrix, the Monte Carlo and their CI short forms.

A condition is a process corner (FET x resistor x MIM, or the typical part with a mismatch
seed), a supply, a temperature and a trim code.  For each, the AC bench and the suite
(supply current on and off, noise, PSRR, HD3, enable-to-settled) are rendered from their
templates and run over all cores; a run that fails to converge is reported as a failed
condition, not as a missing one.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .. import specification
from ..benches import ac, chirp, ngspice, suite
from .corners import Corner, library

# the specification rows each bench measures, and the figure key that holds them
ROWS = (("delay_swing", "swing_pct"), ("linearity", "linearity_pct"), ("ripple", "ripple_db"),
        ("band_edge", "band_edge_mhz"), ("active_current", "active_current"), ("off_current", "off_current"),
        ("noise", "noise"), ("psrr", "psrr"), ("hd3", "hd3"), ("enable_time", "enable_time"))
AC_ROWS = ROWS[:4]
# a condition whose simulation broke is held against the specification as the worst possible figure
BROKEN = {"min": -1e9, "max": 1e9}


@dataclass
class Point:
    """One condition and its runs."""

    corner: Corner
    code: int
    label: str  # e.g. "ss/low/high/1.14V/85C (trimmed, code 11)"
    key: str  # the condition without its trim: the corner name, or "mc seed N"
    folder: Path
    options: str = ""
    benches: str = "all"  # "all" (with the chirp bench), "ac" or "chirp" (the chirp bench alone)
    runs: dict = field(default_factory=dict)

    def cond(self) -> suite.Condition:
        return suite.Condition(self.label, f".include {library(self.corner)}", self.corner.vdd, self.corner.temp,
                               options=self.options, trim=self.code)


def netlist(mismatch: bool = False) -> Path:
    """The calibrated schematic's simulation netlist; `mismatch`: its as-drawn form, every multiplied kit
    device written as its copies (one mismatch draw each; slower, so only the draws run on it)."""
    src = ngspice.BUILD / "sim" / "tt" / ("obtau_mc.spice" if mismatch else "obtau_est.spice")
    if not src.exists():
        raise ngspice.SimError("no calibrated netlist: run `obtau sim` (make sim-tt) first")
    return src.resolve()


# How the benches of a point are run (issue 13): "batched", the benches that start from the operating
# point in one ngspice process and those that start the block from off in another (benches/batch.py);
# "single", one process per bench; "legacy", one process per bench with the kit's spinit unchanged
# (two OpenMP threads a process: the sign-off as it ran before, kept for the speed comparison).
ENGINES = ("batched", "single", "legacy")


# The judged view (issue 13): the extracted netlist of the delivered GDS (make layout), with parasitic R and C
# (Magic's extresist, reduced: layout/rcx.py)
EXTRACTED = "obtau.rc.spice"
# Its solver: KLU. On the extracted netlist ngspice's default (Sparse 1.3) spends most of a transient factoring
# the resistor and coupling network: a short hd3 took 59.8 s with Sparse and 28.6 s with KLU, HD3 alike to
# 1e-8 dB and the waveform to 1e-9 V; on the schematic the two take the same time (and the schematic keeps
# Sparse, so that its figures stay those of the engines before).  And Gear integration: with the default
# trapezoidal rule some transients on it crawled at picosecond steps (the chirp of draw 1007: 0.14 ps
# steps, 0.2 ns simulated in ten minutes), which held a whole sign-off; with Gear the same deck ran in
# 2.5 minutes.  Where both run they agree (typical, ss/nom/nom/1.14V/-40C, fs/nom/low/1.26V/85C, short
# form: HD3 within 0.05 dB, enable time and every AC figure identical, chirp gain within 0.001 dB).  Not
# every stall is gone: with Gear the full-form chirps at ff/nom/low/1.26V/-40C and ss/nom/nom/1.14V/-40C
# stood at about 42 ns of 1217 ns after 24 CPU minutes (make speed SUBSET=stress, this revision).
EXTRACTED_SOLVER = ".options klu\n.options method=gear"


def extracted() -> Path:
    """The extracted netlist the sign-off judges (build/layout/obtau)."""
    p = ngspice.BUILD / "layout" / "obtau" / EXTRACTED
    if not p.exists():
        raise ngspice.SimError(f"no extracted netlist {p}: run `make layout` first")
    return p.resolve()


def extracted_view() -> dict:
    """signoff()'s arguments for the extracted view: its netlist, the schematic's nodeset on its net names,
    its solver."""
    from ..layout import filter as lf

    return {"src": extracted(), "nodeset": lf.pex_nodeset(), "solver": EXTRACTED_SOLVER}


def prepare(p: Point, form: str, src: Path, nodeset: str | None = None, engine: str = "batched") -> list[ngspice.Run]:
    """The runs of one point on netlist `src`; `nodeset` defaults to the schematic's. The readers find
    each bench's outputs in its folder (p.runs) whatever the engine."""
    from ..cells import top

    if engine not in ENGINES:
        raise ValueError(f"no engine {engine!r}; there are {', '.join(ENGINES)}")
    if p.benches == "chirp":
        return prepare_chirp(p, form, src, nodeset, engine)
    c, dut, ns = p.cond(), str(src), top.nodeset() if nodeset is None else nodeset
    p.folder.mkdir(parents=True, exist_ok=True)
    p.runs["ac"] = ngspice.Run(f"{p.label} ac", p.folder, ac.deck(form, dut, top.TOP, c.models, c.vdd, c.temp,
                                                               options=p.options, nodeset=ns, trim=p.code))
    if p.benches == "all":
        p.runs["on"] = suite.supply(p.folder, c, dut, top.TOP, ns, True)
        p.runs["off"] = suite.supply(p.folder, c, dut, top.TOP, ns, False)
        p.runs["noise"] = suite.noise(p.folder, c, dut, top.TOP, ns, form)
        p.runs["psrr"] = suite.psrr(p.folder, c, dut, top.TOP, ns)
        p.runs["hd3"] = suite.hd3(p.folder, c, dut, top.TOP, ns, form)
        p.runs["enable"] = suite.enable(p.folder, c, dut, top.TOP, form)
    runs = [x for v in p.runs.values() for x in (v if isinstance(v, list) else [v])]
    if engine == "legacy":
        for r in runs:
            r.one_thread = False
    if engine != "batched" or p.benches != "all":
        return runs
    from ..benches import batch

    # noise last: it switches the solver to Sparse (templates/noise.spice), the others keep the deck's
    lit = [p.runs["on"], p.runs["ac"], *p.runs["psrr"], p.runs["hd3"], p.runs["noise"]]
    dark = [p.runs["off"], p.runs["enable"]]
    return [batch.combine(f"{p.label} benches from the operating point", p.folder / "batch_op", lit, form),
            batch.combine(f"{p.label} benches from off", p.folder / "batch_off", dark, form)]


def prepare_chirp(p: Point, form: str, src: Path, nodeset: str | None = None, engine: str = "batched") -> list[ngspice.Run]:
    """The chirp bench (benches/chirp.py) of a point that runs every bench, or of a "chirp" point: its
    figures are reported beside the specification's, not judged."""
    from ..cells import top

    if p.benches not in ("all", "chirp"):
        return []
    p.folder.mkdir(parents=True, exist_ok=True)
    p.runs["chirp"] = chirp.run(p.folder, p.cond(), str(src), top.TOP, top.nodeset() if nodeset is None else nodeset,
                                form)
    p.runs["chirp"].one_thread = engine != "legacy"
    return [p.runs["chirp"]]


def _read(p: Point) -> dict:
    """The figures of one condition in specification units; a bench that failed gives None."""
    out: dict = {}

    def get(key, fn):
        try:
            out[key] = fn()
        except (ngspice.SimError, OSError, ValueError, IndexError):
            out[key] = None

    if "chirp" in p.runs:
        try:
            out.update(chirp.result(p.runs["chirp"]))
        except (ngspice.SimError, OSError, ValueError, IndexError):
            out.update({k: None for k in chirp.KEYS})
    if p.benches == "chirp":
        return out
    try:
        f = ac.figures(p.folder)
        out.update(swing_pct=f["swing_pct"], linearity_pct=f["linearity_pct"], ripple_db=f["ripple_db"],
                   band_edge_mhz=f["band_edge_hz"] / 1e6, f=f["f"], h=f["h"])
    except (ngspice.SimError, OSError, ValueError, IndexError):
        out.update(swing_pct=None, linearity_pct=None, ripple_db=None, band_edge_mhz=None)
    if p.benches == "all":
        get("active_current", lambda: suite.supply_result(p.runs["on"]) * 1e6)
        get("off_current", lambda: suite.supply_result(p.runs["off"]) * 1e9)
        get("noise", lambda: suite.noise_result(p.runs["noise"]) * 1e6)
        get("psrr", lambda: suite.psrr_result(p.runs["psrr"]))
        get("hd3", lambda: suite.hd3_result(p.runs["hd3"]))
        get("enable_time", lambda: suite.enable_result(p.runs["enable"])["settle_s"] * 1e6)
    return out


def run(points: list[Point], form: str, progress=print, src: Path | None = None,
        nodeset: str | None = None, chirp_bench: bool = True, engine: str = "batched") -> list[dict]:
    """Run every bench of every point over all cores; returns one dict of figures per point.
    `chirp_bench`: every-bench points run the chirp too (reported, not judged)."""
    src = src or netlist()
    runs = [r for p in points for r in prepare(p, form, src, nodeset, engine)
            + (prepare_chirp(p, form, src, nodeset, engine) if p.benches == "all" and chirp_bench else [])]
    progress(f"{len(points)} conditions, {len(runs)} ngspice runs ({form} form, {engine}) on {ngspice.cores()} cores")
    failed = ngspice.run_many(runs, progress=progress, tolerant=True)
    if failed:
        progress(f"  {len(failed)} runs failed (held as failing figures): " + ", ".join(sorted(failed)[:6])
                 + (" ..." if len(failed) > 6 else ""))
    return [{"label": p.label, "key": p.key, "code": p.code, **_read(p)} for p in points]


def figures_for_check(results: list[dict], rows=ROWS) -> list[dict]:
    """The rows each result measures, as the check reads them; a broken figure is a failing one."""
    from .corners import typical

    spec = specification.rows()
    typ = typical().name
    out = []
    for r in results:
        for row, key in rows:
            if key not in r:
                continue
            v = r[key]
            out.append({"row": row, "value": float(BROKEN[spec[row].kind] if v is None else v),
                        "condition": r["label"] + (" (simulation failed)" if v is None else ""), "key": r["key"],
                        "typical": r["key"] == typ})
        if r["key"] == typ and rows is ROWS:  # the supply row: the nominal condition's supply, where it was run
            out.append({"row": "supply", "value": typical().vdd, "condition": r["label"], "key": r["key"],
                        "typical": True})
    return out


def matrix_points(codes: dict | None, benches: str = "all", corners: list[Corner] | None = None,
                  tag: str = "signoff", options: str = "") -> list[Point]:
    """The sign-off matrix (or the given corners) with each process corner's trim code (None: untrimmed)."""
    from ..cells import top
    from . import corners as cn

    out = []
    for c in corners if corners is not None else cn.matrix():
        trimmed = codes is not None
        code = codes[(c.fet, c.res, c.cap)] if trimmed else top.TRIM_MID
        how = f"trimmed, code {code}" if trimmed else "untrimmed"
        out.append(Point(c, code, f"{c.name} ({how})", c.name, ngspice.BUILD / tag / ("trim" if trimmed else "untrim") / c.tag,
                         options=options, benches=benches))
    return out


def mc_points(runs: int, codes: dict | None, benches: str = "all", tag: str = "signoff", options: str = "") -> list[Point]:
    """Fixed-seed mismatch draws of the typical part at the nominal condition."""
    from ..cells import top
    from . import corners as cn

    mc = specification.load()["montecarlo"]
    corner = cn.Corner(**{**cn.typical().__dict__, "mismatch": True})
    out = []
    for k in range(runs):
        seed = mc["seed0"] + k
        trimmed = codes is not None
        code = codes[seed] if trimmed else top.TRIM_MID
        how = f"trimmed, code {code}" if trimmed else "untrimmed"
        out.append(Point(corner, code, f"tt mismatch seed {seed} ({how})", f"mc seed {seed}",
                         ngspice.BUILD / tag / ("mc_trim" if trimmed else "mc_untrim") / f"seed{seed}",
                         options=f".options seed={seed}" + (f"\n{options}" if options else ""), benches=benches))
    return out


def _summary(results: list[dict]) -> list[dict]:
    return [{k: v for k, v in r.items() if k not in ("f", "h")} for r in results]


def signoff(form: str = "full", parts: tuple[str, ...] = ("matrix", "mc"), corners: list[Corner] | None = None,
            mc_runs: int | None = None, tag: str = "signoff", progress=print, src: Path | None = None,
            nodeset: str | None = None, chirp_bench: bool = True, engine: str = "batched",
            results: str = "results", solver: str = "") -> dict[str, list[dict]]:
    """The sign-off: every bench over the corner matrix and the Monte Carlo, each with the code the
    production test chooses (held against the specification), and the AC bench untrimmed beside it
    (reported, not judged: the specification's swing and linearity rows are for the trimmed part).

    Writes build/<results>/<tag>_<part>.json (build/results: what the check judges, the extracted view; the
    schematic's go beside it, `results` "schematic") and build/<tag>/<part>.json for the datasheet.
    `engine`: how the benches are run (ENGINES); `solver`: an options line every deck carries (the extracted
    netlist's EXTRACTED_SOLVER).
    `src` and `nodeset` name another netlist of the part (the extracted one) and its starting point;
    `chirp_bench` False leaves the chirp out (the post-layout short form: `make chirp` runs the extracted
    netlist's chirp at typical)."""
    import json
    import time

    from . import check, trim

    t0 = time.monotonic()
    spec = specification.load()
    out: dict[str, list[dict]] = {}
    folder = ngspice.BUILD / tag
    folder.mkdir(parents=True, exist_ok=True)
    if "matrix" in parts:
        from . import corners as cn

        cs = corners if corners is not None else cn.matrix()
        process = sorted({(c.fet, c.res, c.cap) for c in cs})
        progress(f"[{tag}] production trim of {len(process)} process corners")
        codes = trim.choose([Corner(f, r, k, 0, 0) for f, r, k in process], progress=progress, src=src,
                            nodeset=nodeset, one_thread=engine != "legacy", options=solver)
        progress(f"[{tag}] corner matrix: {len(cs)} conditions, every bench, trimmed; AC untrimmed beside it")
        res = run(matrix_points(codes, "all", cs, tag, solver) + matrix_points(None, "ac", cs, tag, solver), form,
                  progress, src, nodeset, chirp_bench, engine)
        out["matrix"], out["matrix_untrimmed"] = res[:len(cs)], res[len(cs):]
    if "mc" in parts:
        n = mc_runs if mc_runs is not None else spec["montecarlo"]["runs"]
        seeds = [spec["montecarlo"]["seed0"] + k for k in range(n)]
        progress(f"[{tag}] production trim of {n} Monte Carlo draws")
        src_mc = src or netlist(mismatch=True)
        codes = trim.choose([], progress=progress, seeds=seeds, src=src_mc, nodeset=nodeset, one_thread=engine != "legacy",
                            options=solver)
        progress(f"[{tag}] Monte Carlo: {n} fixed seeds, every bench, trimmed; AC untrimmed beside it")
        res = run(mc_points(n, codes, "all", tag, solver) + mc_points(n, None, "ac", tag, solver), form, progress,
                  src_mc, nodeset, chirp_bench, engine)
        out["mc"], out["mc_untrimmed"] = res[:n], res[n:]
    for part, res in out.items():
        (folder / f"{part}.json").write_text(json.dumps(_summary(res), indent=1))
        judged = not part.endswith("untrimmed")
        check.write(f"{tag}_{part}", figures_for_check(res, ROWS if judged else AC_ROWS),
                    folder=results if judged else "untrimmed")
    # the chirp figures are in each part's json above (reported, not judged); the ideal H(s)'s beside them
    (folder / "chirp_ideal.json").write_text(json.dumps({"form": form, **chirp.ideal_figures(form)}, indent=1))
    timing_path = folder / "timing.json"
    timing = json.loads(timing_path.read_text()) if timing_path.exists() else {}
    size = " + ".join(f"{len(out[p])} {'draws' if p == 'mc' else 'conditions'}" for p in ("matrix", "mc") if p in out)
    timing[f"{tag}, {form} form, {size}, {engine}, {ngspice.cores()} cores"] = time.monotonic() - t0
    timing_path.write_text(json.dumps(timing, indent=1))
    return out


def table(results: list[dict]) -> str:
    """One line per condition: the figures of each row (cicsim-style summary); * marks a failing figure."""
    spec = specification.rows()
    rows = [(row, k) for row, k in ROWS if any(k in r for r in results)]
    head = ["condition"] + [k for _, k in rows]

    def cell(r: dict, row: str, k: str) -> str:
        if k not in r:
            return "-"
        if r[k] is None:
            return "FAILED"
        return f"{r[k]:.4g}" + ("" if spec[row].passes(r[k]) else "*")

    lines = [head] + [[r["label"]] + [cell(r, row, k) for row, k in rows] for r in results]
    w = [max(len(l[i]) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(c.ljust(w[i]) for i, c in enumerate(l)) for l in lines)
