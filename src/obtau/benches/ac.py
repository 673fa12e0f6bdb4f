"""AC bench of the transistor-level top: group delay, swing against the ideal, linearity, ripple."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import measure, specification
from ..design import synthesis
from . import ngspice

FORMS = {"short": 401, "full": 2001}
# the pre-layout simulation netlist that run_typical writes beside the block's (cells.top.netlist)
SIM_NETLIST = "obtau_est.spice"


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
    """The AC bench's figures; a non-physical operating point is a failed run (ngspice.physical_op)."""
    ngspice.physical_op(folder)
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


CENTRE_TOL = 0.004  # relative error of the shape reading (about 0.2 % in time scale: a tenth of a trim step)
CENTRE_PASSES = 4
# the committed centring must still hold: a shape reading further off than this at the committed C scale
# (about 1 % in time scale, a quarter of a trim step) means the cells changed since `make centre`
CENTRE_CHECK = 0.02
CENTRING = Path(__file__).resolve().parents[1] / "cells" / "centring.toml"


def committed_centring(path: Path = CENTRING) -> dict | None:
    """The design step's centring (c_scale, the golden phase and the shape reading it was taken at), or None."""
    import tomllib

    return tomllib.loads(path.read_text())["centring"] if path.exists() else None


def write_centring(c_scale: float, phase_rad: float, shape_err: float, path: Path = CENTRING) -> Path:
    from ..signoff import trim

    path.write_text("\n".join([
        "# Time-scale centring, a design step (`make centre`, benches.ac.centre): the synthesized integrating",
        "# capacitance is scaled by c_scale so that the typical part meets the production test's shape reading",
        "# at the mid trim code; its one-tone phase there is the production test's golden phase.  Committed:",
        "# `make sim-tt` and CI use these values and fail when the typical part no longer reproduces them.",
        "", "[centring]", f"c_scale = {c_scale:.6f}", f"golden_phase_rad = {phase_rad:.6f}", f"f_hz = {trim.F_TEST:g}",
        f"shape_error = {shape_err:.5f}", ""]))
    return path


def centre(d, tp, pr, cal, folder: Path, progress=print):
    """Centre the time scale on the trim's mid code; returns the TopParams with c_scale set.

    What the cells add to the response besides the ideal integrators (finite gain, the section
    outputs' poles gL/Co with their estimated routing, the pairs' parasitic poles) moves the delay
    shape away from the synthesized one at the mid code.  The synthesized integrating capacitance
    is scaled (secant on the two-tone shape reading, signoff.trim.shape, which ignores a constant
    delay) until the typical part has the synthesized shape at the mid code.  Its one-tone phase
    there becomes the production test's golden phase.  Writes the block's netlists and the committed
    centring (cells/centring.toml)."""
    import dataclasses

    from ..cells import top
    from ..signoff import trim

    want = trim.shape_target()
    pts: list[tuple[float, float]] = []
    scale = tp.c_scale
    for k in range(CENTRE_PASSES):
        tp = dataclasses.replace(tp, c_scale=scale)
        top.netlist(folder / "obtau.spice", d, tp, pr, cal)
        f, h = trim.probe(folder / SIM_NETLIST, folder / "centre", nodeset=top.nodeset(d))
        got = trim.shape(f, h)
        err = got / want - 1
        progress(f"  time-scale centring {k + 1}/{CENTRE_PASSES}: C scale {scale:.4f}, shape reading {100 * err:+.2f} %")
        if abs(err) < CENTRE_TOL:
            trim.write_golden(trim.phase(f, h), scale)
            write_centring(scale, trim.phase(f, h), err)
            return tp
        pts.append((scale, got))
        if len(pts) == 1:
            scale = scale * (want / got) ** 0.5  # the reading grows about as the square (to the 2.3) of the time scale
        else:
            (s0, p0), (s1, p1) = pts[-2:]
            scale = s1 + (want - p1) * (s1 - s0) / (p1 - p0)
    raise ngspice.SimError(f"time-scale centring did not converge: shape reading {100 * err:+.2f} % at C scale "
                           f"{tp.c_scale:.4f}")


def check_centring(d, tp, pr, cal, folder: Path, cen: dict, progress=print):
    """Netlist the top at the committed C scale and hold the typical part's shape reading against the
    committed one; the golden phase is the committed value.  Returns the TopParams."""
    import dataclasses

    from ..cells import top
    from ..signoff import trim

    tp = dataclasses.replace(tp, c_scale=cen["c_scale"])
    top.netlist(folder / "obtau.spice", d, tp, pr, cal)
    f, h = trim.probe(folder / SIM_NETLIST, folder / "centre", nodeset=top.nodeset(d))
    err = trim.shape(f, h) / trim.shape_target() - 1
    progress(f"  committed centring: C scale {cen['c_scale']:.4f}, shape reading {100 * err:+.2f} % "
             f"(committed {100 * cen['shape_error']:+.2f} %)")
    if abs(err - cen["shape_error"]) > CENTRE_CHECK:
        raise ngspice.SimError(f"the typical part's delay shape is {100 * err:+.2f} % off the synthesized one at the "
                               f"committed C scale {cen['c_scale']:.4f} (src/obtau/cells/centring.toml); the cells "
                               "changed since it was decided: run `make centre` (a design step) and commit it")
    trim.write_golden(cen["golden_phase_rad"], cen["c_scale"])
    return tp


def run_typical(form: str = "short", progress=print, recentre: bool = False) -> dict:
    """Calibrate the cells, netlist the top and run the AC bench at the typical condition.

    The time scale is the committed centring (cells/centring.toml), held against the typical part;
    `recentre` (the design step, `obtau centre`, and the back-annotation) decides it anew and writes it.
    The corner matrix and the Monte Carlo run on the netlist this writes (obtau.signoff.run)."""
    from ..analysis.hand import pair
    from ..cells import top
    from ..design import current

    spec = specification.load()
    c = spec["conditions"]
    d, tp = current(), top.TopParams(c_route=top.route_caps())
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
    cen = None if recentre else committed_centring()
    tp = check_centring(d, tp, pr, cal, folder, cen, progress) if cen else centre(d, tp, pr, cal, folder, progress)
    dk = deck(form, SIM_NETLIST, top.TOP, lib, c["vdd_nom"], c["temp_nom"],
              nodeset=top.nodeset(d))
    ngspice.run(ngspice.Run("ac/tt", folder, dk))
    fig = figures(folder)
    cond = f"tt/nom/nom/{c['vdd_nom']:g}V/{c['temp_nom']:g}C"
    from . import suite

    other = suite.run_all(folder, suite.Condition(cond, lib, c["vdd_nom"], c["temp_nom"]), SIM_NETLIST, top.TOP,
                          top.nodeset(d), form, progress=progress)
    fig.update(other)
    rows = [("delay_swing", fig["swing_pct"]), ("linearity", fig["linearity_pct"]), ("ripple", fig["ripple_db"]),
            ("band_edge", fig["band_edge_hz"] / 1e6)] + [(k, v) for k, v in other.items()]
    from ..signoff import check

    check.write("ac_tt_schematic", [{"row": r, "value": float(v), "condition": cond, "typical": True} for r, v in rows],
                folder=check.SCHEMATIC)
    return {k: v for k, v in fig.items() if k not in ("f", "h")}
