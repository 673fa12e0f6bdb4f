"""One all-pass section H = 1 - 2 BP: three transconductor cells and two capacitor pairs.

    cell A: gi (Vin), gq (-V1), g12 (-V2)  ->  V1, C1 per side to ground (g12 with CM feedforward)
    cell B: g21 (V1)                       ->  V2, C2 per side to ground
    cell C: gx (Vin), gy (-V1), gL (-Vo)   ->  Vo (the section output)

A sign is a crossing of the differential pair.  Element values come from
obtau.synthesis.gmc.section_values through obtau.design.
"""

import dataclasses
import math

import hdl21 as h

from .devices import MIM, MimParams
from .gmcell import GmCell, GmCellParams


@h.paramclass
class SectionParams:
    gi = h.Param(dtype=float, desc="S")
    gq = h.Param(dtype=float, desc="S")
    g12 = h.Param(dtype=float, desc="S")
    g21 = h.Param(dtype=float, desc="S")
    gx = h.Param(dtype=float, desc="S")
    gy = h.Param(dtype=float, desc="S")
    gl = h.Param(dtype=float, desc="S")
    c1 = h.Param(dtype=float, desc="F, drawn per side")
    c2 = h.Param(dtype=float, desc="F, drawn per side")
    cell = h.Param(dtype=GmCellParams, desc="transconductor template (gms replaced per cell)")
    c_unit_max = h.Param(dtype=float, desc="F, largest unit capacitor", default=250e-15)
    b_sink = h.Param(dtype=float, desc="cell B's fixed sink, share of its side current", default=0.25)


def mim(c: float, c_unit_max: float):
    """cap_mim_m3_1 of value c as m equal square units of at most c_unit_max (kit: ca (w+dw)(l+dw))."""
    ca, dw = 2.0e-15, 0.15  # F/um^2 and um, the kit's nominal sw_cap_mim_ca and sw_cap_mim_dw (in um)
    m = max(1, math.ceil(c / c_unit_max))
    side = math.sqrt(c / m / ca) - dw
    return MIM(MimParams(w=round(side, 3), l=round(side, 3), m=m))


def _cell(p: SectionParams, gms: tuple, cmff: tuple = (), sink: float = 0.0, static: float | None = None) -> h.Module:
    extra = {} if static is None else {"static_share": static}
    return GmCell(dataclasses.replace(p.cell, gms=gms, cmff=cmff, sink_share=sink, **extra))


@h.generator
def Section(p: SectionParams) -> h.Module:
    m = h.Module()
    for name in ("inp", "inn", "outp", "outn", "vdd", "vss", "en", "vbp", "vbs", "vcas", "vcm", "vbn", "vdeg"):
        m.add(h.Inout(name=name))
    v1p, v1n, v2p, v2n = (m.add(h.Signal(name=n)) for n in ("v1p", "v1n", "v2p", "v2n"))
    common = dict(vdd=m.vdd, vss=m.vss, en=m.en, vbn=m.vbn, vbp=m.vbp, vbs=m.vbs, vcas=m.vcas, vcm=m.vcm, vdeg=m.vdeg)
    # g12 (input 2) closes the A-B common-mode loop: it gets the common-mode feedforward
    m.add(_cell(p, (p.gi, p.gq, p.g12), cmff=(2,))(
        outp=v1p, outn=v1n, in0p=m.inp, in0n=m.inn, in1p=v1n, in1n=v1p, in2p=v2n, in2n=v2p, **common), name="xa")
    # cell B: all loads steered plus a fixed sink, so that V2 stays defined when V1's common mode
    # turns B's pair off (the A-B latch seen at cold corners)
    m.add(_cell(p, (p.g21,), sink=p.b_sink, static=0.0)(outp=v2p, outn=v2n, in0p=v1p, in0n=v1n, **common), name="xb")
    m.add(_cell(p, (p.gx, p.gy, p.gl))(
        outp=m.outp, outn=m.outn, in0p=m.inp, in0n=m.inn, in1p=v1n, in1n=v1p, in2p=m.outn, in2n=m.outp, **common),
        name="xc")
    for tag, c, (np_, nn) in (("c1", p.c1, (v1p, v1n)), ("c2", p.c2, (v2p, v2n))):
        m.add(mim(c, p.c_unit_max)(c0=np_, c1=m.vss), name=f"{tag}p")
        m.add(mim(c, p.c_unit_max)(c0=nn, c1=m.vss), name=f"{tag}n")
    return m
