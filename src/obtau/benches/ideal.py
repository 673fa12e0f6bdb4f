"""The ideal behavioural bench: proves the AC measurement code against H(s)."""

from __future__ import annotations

import numpy as np

from .. import measure, specification
from ..design import FilterDesign, filter_network, synthesis
from . import ideal_filter, ngspice


def deck(form: str, dut_path: str) -> str:
    spec = specification.load()
    t, ib = spec["target"], spec["ideal_bench"]
    points = ib["points_short"] if form == "short" else ib["points_full"]
    return ngspice.render(
        "ac.spice",
        form=form,
        models="* ideal bench: no device models",
        dut=dut_path,
        dut_name=ideal_filter.SUBCKT,
        vdd=spec["conditions"]["vdd_nom"],
        options="",
        nodeset="",
        trim_pins="",
        trim_sources="",
        temp=spec["conditions"]["temp_nom"],
        points=points,
        fstart=f"{t['band_hi_hz'] / (points - 1) * 0.5:.6g}",
        fstop=f"{t['band_hi_hz'] * 1.0:.6g}",
    )


def run(form: str = "short", design: FilterDesign = FilterDesign()) -> dict:
    folder = ngspice.BUILD / "ideal" / form
    folder.mkdir(parents=True, exist_ok=True)
    dut = folder / "obtau_ideal.spice"
    dut.write_text(ideal_filter.netlist(filter_network(design)))
    ngspice.run(ngspice.Run(f"ideal/{form}", folder, deck(form, dut.name)))
    f, h = ngspice.read_complex(folder / "ac.dat")
    t = specification.target()
    tau_sim = measure.group_delay(f, h)
    w0 = 2 * np.pi * t["f_norm_hz"]
    tau_h = synthesis().group_delay(f / t["f_norm_hz"]) / w0
    err = np.abs(tau_sim - tau_h) / np.abs(tau_h) * 100.0
    fig = measure.summary(f, h, t["band_lo_hz"], t["band_hi_hz"])
    ideal = measure.summary(f, synthesis().H(1j * f / t["f_norm_hz"]), t["band_lo_hz"], t["band_hi_hz"])
    return {
        "form": form,
        "points": len(f),
        "delay_error_max_pct": float(err.max()),
        "delay_error_at_hz": float(f[int(err.argmax())]),
        "measured": fig,
        "from_H": ideal,
        "f": f,
        "tau_sim": tau_sim,
        "tau_h": tau_h,
    }
