"""Device data for the hand analysis, measured with ngspice on the kit's models.

For each candidate device and channel length: the current density, intrinsic
gain gm/gds and transit frequency gm/(2 pi Cgg) at a target gm/Id, and the
off-state leakage per um of width at the hot, fast, high-supply extreme.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..benches import ngspice
from ..specification import load

NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"
NATIVE = "sky130_fd_pr__nfet_03v3_nvt"
W_CHAR = 10.0  # um


@dataclass(frozen=True)
class Point:
    model: str
    l: float
    gm_id: float
    j_ua_per_um: float  # drain current per um of width
    gain: float  # gm/gds
    ft_ghz: float
    vgs: float


def _run(model: str, l: float, corner: str, temp: float, vdd: float, tag: str, vgmax: float) -> np.ndarray:
    p = model.startswith("sky130_fd_pr__pfet")
    s = -1.0 if p else 1.0
    folder = ngspice.BUILD / "devices" / tag
    deck = ngspice.render(
        "device.spice",
        form=tag,
        lib=str(ngspice.pdk_lib()),
        corner=corner,
        temp=temp,
        vds=s * vdd / 2 if "op" in tag else s * vdd,
        vgmax=s * vgmax,
        vstep=s * 0.005,
        bulk="0",
        model=model,
        w=W_CHAR,
        l=l,
    )
    ngspice.run(ngspice.Run(tag, folder, deck))
    d = ngspice.read_table(folder / "dc.dat")
    # wrdata writes (x, y) pairs for each vector
    return np.column_stack([d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]])


CANDIDATES = ((NMOS, 8.0, (0.5, 1.0, 2.0)), (PMOS, 5.0, (1.0, 2.0, 4.0)))


def operating_points(candidates=CANDIDATES) -> list[Point]:
    c = load()["conditions"]
    out = []
    for model, gmid_target, lengths in candidates:
        for l in lengths:
            tag = f"op_{model.split('__')[1]}_l{l:g}"
            d = _run(model, l, "tt", c["temp_nom"], c["vdd_nom"], tag, 1.2)
            vg, idd, gm, gds, cgg = (abs(d[:, 0]), d[:, 1], d[:, 2], d[:, 3], d[:, 4])
            ok = idd > 1e-9
            gmid = gm[ok] / idd[ok]
            # first crossing of the target on the way into strong inversion
            k = int(np.argmin(np.abs(gmid - gmid_target)))
            i = np.flatnonzero(ok)[k]
            out.append(Point(model, l, float(gmid[k]), float(idd[i] / W_CHAR * 1e6), float(gm[i] / gds[i]),
                             float(gm[i] / (2 * np.pi * cgg[i]) / 1e9), float(vg[i])))
    return out


def leakage_per_um(corner: str = "ff") -> dict[str, float]:
    """Drain current at Vgs = 0, |Vds| = vdd_max, temp_max, per um (A/um)."""
    c = load()["conditions"]
    out = {}
    for model in (NMOS, PMOS, NATIVE):
        tag = f"leak_{model.split('__')[1]}_{corner}"
        d = _run(model, 0.5, corner, c["temp_max"], c["vdd_max"], tag, 0.0)
        out[model] = float(d[0, 1] / W_CHAR)
    return out


def pair_hd3(l: float, gm_id: float, vp: float, degeneration: float = 0.0, w: float = 10.0) -> dict:
    """HD3 of an nfet_01v8_lvt pair with split ideal tails and an ideal degeneration resistor
    2 N / gm between the sources (drains held), from its DC transfer driven by a cosine of
    differential peak vp.  The tails are set for the device gm/Id wanted."""
    c = load()["conditions"]
    op = {p.l: p for p in operating_points(((NMOS, gm_id, (l,)),))}[l]
    idev = op.j_ua_per_um * 1e-6 * w
    gm = gm_id * idev
    rdeg = 2.0 * degeneration / gm if degeneration > 0 else 1e-3
    tag = f"pair_l{l:g}_gmid{gm_id:g}_n{degeneration:g}"
    folder = ngspice.BUILD / "devices" / tag
    deck = ngspice.render("pair.spice", form=tag, lib=str(ngspice.pdk_lib()), temp=c["temp_nom"],
                          vd=0.9, vcm=0.75, model=NMOS, w=w, l=l, ihalf=idev, rdeg=rdeg)
    ngspice.run(ngspice.Run(tag, folder, deck))
    d = ngspice.read_table(folder / "pair.dat")
    x, y = d[:, 0], d[:, 1]
    th = np.linspace(0.0, 2 * np.pi, 4096, endpoint=False)
    spec = np.fft.rfft(np.interp(vp * np.cos(th), x, y))
    g_eff = abs(np.gradient(y, x)[len(x) // 2])
    vov = 2.0 / gm_id
    hd3 = float(20 * np.log10(abs(spec[3]) / abs(spec[1])))
    return {"hd3_dbc": hd3, "k3": 10 ** (hd3 / 20) / vp**2,
            "square_law_dbc": float(20 * np.log10(vp**2 / (32 * vov**2 * (1 + degeneration) ** 3))),
            "gm_id": gm_id, "gm_eff_over_gm": float(g_eff / gm), "l": l, "vp": vp, "n": degeneration}
