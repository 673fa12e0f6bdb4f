"""AC bench of the transistor-level top: group delay, swing against the ideal, linearity, ripple."""

from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import measure, specification
from ..design import synthesis
from . import ngspice

FORMS = {"short": 401, "full": 2001}


def deck(form: str, dut: str, dut_name: str, corner_lib: str, vdd: float, temp: float, options: str = "",
         nodeset: str = "") -> str:
    t = specification.target()
    points = FORMS[form]
    return ngspice.render(
        "ac.spice", form=form, models=corner_lib, dut=dut, dut_name=dut_name, vdd=vdd, options=options, temp=temp,
        nodeset=nodeset,
        points=points, fstart=f"{t['band_hi_hz'] / (points - 1) * 0.5:.6g}", fstop=f"{2 * t['band_hi_hz']:.6g}",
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
