"""AC bench of the transistor-level top: group delay, swing against the ideal, linearity, ripple."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import measure, specification
from ..design import synthesis
from . import ngspice

FORMS = {"short": 401, "full": 2001}


def deck(form: str, dut: str, dut_name: str, corner_lib: str, vdd: float, temp: float, options: str = "",
         nodeset: str = "", trim: int | None = None, sweep: tuple[int, float, float] | None = None) -> str:
    """The AC deck; `sweep` = (points, fstart, fstop) overrides the form's band sweep."""
    from ..cells import top

    t = specification.target()
    points = FORMS.get(form, 0)
    return ngspice.render(
        "ac.spice", form=form, models=corner_lib, dut=dut, dut_name=dut_name, vdd=vdd, options=options, temp=temp,
        nodeset=nodeset, trim_pins=top.trim_pins(), trim_sources=top.trim_sources(
            top.TRIM_MID if trim is None else trim, vdd),
        **({"points": sweep[0], "fstart": f"{sweep[1]:.6g}", "fstop": f"{sweep[2]:.6g}"} if sweep else
           {"points": points, "fstart": f"{t['band_hi_hz'] / (points - 1) * 0.5:.6g}",
            "fstop": f"{2 * t['band_hi_hz']:.6g}"}),
    )


def figures(folder: Path) -> dict:
    t = specification.target()
    f, h = ngspice.read_complex(folder / "ac.dat")
    fig = measure.summary(f, h, t["band_lo_hz"], t["band_hi_hz"])
    ideal = measure.summary(f, synthesis().H(1j * f / t["f_norm_hz"]), t["band_lo_hz"], t["band_hi_hz"])
    fig["swing_pct"] = 100.0 * fig["delay_swing_s"] / ideal["delay_swing_s"]
    # band edge: highest frequency up to which |H| stays within the ripple limit of its DC value
    lim = specification.rows()["ripple"].limit
    mag = 20 * np.log10(np.abs(h))
    bad = np.flatnonzero(np.abs(mag - mag[0]) > lim)
    fig["band_edge_hz"] = float(f[bad[0] - 1]) if len(bad) else float(f[-1])
    fig["f"], fig["h"] = f, h
    return fig


def run_typical(form: str = "short", progress=print) -> dict:
    """Calibrate the cells, netlist the top and run the AC bench at the typical condition.

    Milestone 2 work in progress: typical only; the corner matrix, Monte Carlo and the
    other benches are still to come (issue 3)."""
    from ..analysis.hand import pair
    from ..cells import top
    from ..design import FilterDesign

    spec = specification.load()
    c = spec["conditions"]
    d, tp = FilterDesign(), top.TopParams()
    pr = pair(d)
    cell, bias = top.parts(d, tp, pr)
    folder = ngspice.BUILD / "sim" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    lib = f".lib {ngspice.pdk_lib()} tt"
    cal = top.calibrate(d, tp, cell, bias, folder / "cal", progress=progress)
    # in-situ: the pairs' Gm depends on their input's DC level, which the CMFBs hold only to a few mV;
    # recalibrate with every cell's inputs at the levels the filter actually has
    for rnd in range(2):
        top.netlist(folder / "obtau.spice", d, tp, pr, cal)
        cm = top.node_levels(folder, d, lib, c["vdd_nom"], c["temp_nom"], progress=progress)
        cal = top.calibrate(d, tp, cell, bias, folder / f"cal{rnd + 1}", iterations=1, progress=progress, cm=cm,
                            start=cal)
    top.netlist(folder / "obtau.spice", d, tp, pr, cal)
    dk = deck(form, "obtau.spice", top.TOP, lib, c["vdd_nom"], c["temp_nom"],
              nodeset=top.nodeset(d))
    ngspice.run(ngspice.Run("ac/tt", folder, dk))
    fig = figures(folder)
    cond = f"tt/nom/nom/{c['vdd_nom']:g}V/{c['temp_nom']:g}C"
    from . import suite

    other = suite.run_all(folder, suite.Condition(cond, lib, c["vdd_nom"], c["temp_nom"]), "obtau.spice", top.TOP,
                          top.nodeset(d), form, progress=progress)
    fig.update(other)
    rows = [("delay_swing", fig["swing_pct"]), ("linearity", fig["linearity_pct"]), ("ripple", fig["ripple_db"]),
            ("band_edge", fig["band_edge_hz"] / 1e6)] + [(k, v) for k, v in other.items()]
    from ..signoff import check

    check.write("ac_tt_schematic", [{"row": r, "value": float(v), "condition": cond, "typical": True} for r, v in rows])
    return {k: v for k, v in fig.items() if k not in ("f", "h")}


def run_corners(corners, form: str = "short", progress=print, codes: dict | None = None) -> list[dict]:
    """The AC bench on the netlist that run_typical calibrated (build/sim/tt), at each corner,
    with each process corner's trim code when `codes` is given (else the mid code: untrimmed)."""
    from ..cells import top
    from ..signoff.corners import library

    src = ngspice.BUILD / "sim" / "tt" / "obtau.spice"
    if not src.exists():
        raise ngspice.SimError("no calibrated netlist: run `obtau sim` (make sim-tt) first")
    runs = []
    for c in corners:
        folder = ngspice.BUILD / "corners" / c.tag
        folder.mkdir(parents=True, exist_ok=True)
        code = codes[(c.fet, c.res, c.cap)] if codes else None
        dk = deck(form, str(src), top.TOP, f".include {library(c)}", c.vdd, c.temp, nodeset=top.nodeset(), trim=code)
        runs.append(ngspice.Run(c.name, folder, dk))
    progress(f"AC bench ({form}) at {len(runs)} conditions on {__import__('os').cpu_count()} cores")
    ngspice.run_many(runs, progress=progress)
    out = []
    for c, r in zip(corners, runs):
        fig = figures(r.folder)
        code = codes[(c.fet, c.res, c.cap)] if codes else top.TRIM_MID
        out.append({"corner": c.name, "code": code, **{k: v for k, v in fig.items() if k not in ("f", "h")}})
    return out


def run_montecarlo(runs: int, form: str = "short", progress=print, trimmed: bool = False) -> list[dict]:
    """Fixed-seed mismatch Monte Carlo at typical on the calibrated netlist: the AC figures and PSRR.
    Run k uses `.options seed = seed0 + k` with the kit's mismatch switch on; `trimmed` gives each
    draw the code the production test would choose for it."""
    from ..cells import top
    from ..signoff.corners import Corner, library
    from . import suite

    spec = specification.load()
    c, mc = spec["conditions"], spec["montecarlo"]
    src = ngspice.BUILD / "sim" / "tt" / "obtau.spice"
    if not src.exists():
        raise ngspice.SimError("no calibrated netlist: run `obtau sim` (make sim-tt) first")
    corner = Corner("tt", "nom", "nom", c["vdd_nom"], c["temp_nom"], mismatch=True)
    lib = f".include {library(corner)}"
    seeds = [mc["seed0"] + k for k in range(runs)]
    codes = {}
    if trimmed:
        from ..signoff import trim

        codes = trim.choose([], progress=progress, seeds=seeds)
    all_runs, per = [], []
    for seed in seeds:
        folder = ngspice.BUILD / "mc" / f"seed{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        opts = f".options seed={seed}"
        code = codes.get(seed)
        acr = ngspice.Run(f"mc seed {seed} ac", folder, deck(form, str(src.resolve()), top.TOP, lib, c["vdd_nom"],
                                                             c["temp_nom"], options=opts, nodeset=top.nodeset(),
                                                             trim=code))
        cond = suite.Condition(f"mc{seed}", lib, c["vdd_nom"], c["temp_nom"], options=opts, trim=code)
        ps = suite.psrr(folder, cond, str(src.resolve()), top.TOP, top.nodeset())
        all_runs += [acr, *ps]
        per.append((seed, acr, ps))
    progress(f"Monte Carlo: {runs} fixed seeds x (AC + PSRR)")
    ngspice.run_many(all_runs, progress=progress)
    out = []
    for seed, acr, ps in per:
        fig = figures(acr.folder)
        out.append({"seed": seed, "code": codes.get(seed, top.TRIM_MID), "psrr": suite.psrr_result(ps),
                    **{k: v for k, v in fig.items() if k not in ("f", "h")}})
    return out
