"""One all-pass section H = 1 - 2 BP: three transconductor cells and two capacitor pairs.

    cell A: gi (Vin), gq (-V1), g12 (-V2)  ->  V1, C1 per side to ground (g12 with CM feedforward)
    cell B: g21 (V1)                       ->  V2, C2 per side to ground
    cell C: gx (Vin), gy (-V1), gL (-Vo)   ->  Vo (the section output)

gq and gL feed a node back to itself: with damping = "resistor" they are differential
resistors across V1 and Vo (the bias resistor's composite, which the pairs' Gm tracks),
not pairs.

A sign is a crossing of the differential pair.  Element values come from
obtau.synthesis.gmc.section_values through obtau.design.
"""

import dataclasses
import math
from dataclasses import dataclass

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
    damping = h.Param(dtype=str, desc="'pair': gq and gL are pairs fed back from their own output; 'resistor': "
                      "differential resistors across v1 and vo (no common-mode current, no pair noise); 'q': "
                      "gq a resistor, gL a pair (whose nonlinearity matches the summer's gx and gy)",
                      default="pair")
    cmff = h.Param(dtype=str, desc="which pairs get a common-mode feedforward (biquad.cells)", default="g12")
    g_unit = h.Param(dtype=float, desc="S, the unit pair of cells A and B (gmcell g_unit; 0: unquantized)", default=0.0)
    g_sum = h.Param(dtype=float, desc="S, the unit pair of the summer, cell C (0: unquantized)", default=0.0)


def mim(c: float, c_unit_max: float):
    """cap_mim_m3_1 of value c as m equal square units of at most c_unit_max (kit: ca (w+dw)(l+dw))."""
    ca, dw = 2.0e-15, 0.15  # F/um^2 and um, the kit's nominal sw_cap_mim_ca and sw_cap_mim_dw (in um)
    m = max(1, math.ceil(c / c_unit_max))
    side = math.sqrt(c / m / ca) - dw
    return MIM(MimParams(w=round(side, 3), l=round(side, 3), m=m))


@dataclass(frozen=True)
class CellRole:
    """One transconductor cell of a section: the node it drives and its input pairs."""

    name: str
    out: str  # the node it drives
    pairs: tuple  # (Gm name, input node, sign) of each input pair, in the cell's input order
    cmff: tuple = ()  # indices of the inputs with a common-mode feedforward
    sink: str | float = 0.0  # a fixed sink share (or the SectionParams field holding it)
    static: float | None = None  # static load share (None: the cell's default)
    damp: str | None = None  # the Gm name realised as a damping resistor across the output
    unit: str = "g_unit"  # the SectionParams field holding its unit pair's Gm


def cells(damping: str, cmff: str = "g12") -> tuple[CellRole, ...]:
    """The three cells of a section.  `cmff`: which pairs get a common-mode feedforward: "g12" (the
    input that closes the A-B common-mode loop), "internal" (every pair fed by V1 or V2, which swing
    twice the input) or "all"; a cell whose every pair has one gets a fixed sink, so that its
    CMFB-steered loads keep a current to steer."""
    q_res, l_res = damping in ("resistor", "q"), damping == "resistor"
    a = [("gi", "in", 1)] + ([] if q_res else [("gq", "v1", -1)]) + [("g12", "v2", -1)]
    c = [("gx", "in", 1), ("gy", "v1", -1)] + ([] if l_res else [("gl", "vo", -1)])
    b = [("g21", "v1", 1)]

    def ff(pairs):
        if cmff == "all":
            return tuple(range(len(pairs)))
        if cmff == "internal":
            return tuple(k for k, (_, node, _) in enumerate(pairs) if node in ("v1", "v2"))
        return tuple(k for k, (n, _, _) in enumerate(pairs) if n == "g12")

    def role(name, out, pairs, damp, b_cell=False, unit="g_unit"):
        full = len(ff(pairs)) == len(pairs)
        sink = "b_sink" if (b_cell or full) else 0.0
        return CellRole(name, out, tuple(pairs), ff(pairs), sink, 0.0 if (b_cell or full) else None, damp, unit)

    return (role("A", "v1", a, "gq" if q_res else None),
            role("B", "v2", b, None, b_cell=True),
            role("C", "vo", c, "gl" if l_res else None, unit="g_sum"))


def cell_params(p: SectionParams, role: CellRole) -> GmCellParams:
    """The transconductor of one role in section p: its pairs' Gm, feedforward, sink, damping and unit."""
    gms = tuple(getattr(p, n) for n, _, _ in role.pairs)
    extra = {} if role.static is None else {"static_share": role.static}
    sink = getattr(p, role.sink) if isinstance(role.sink, str) else role.sink
    damp = getattr(p, role.damp) if role.damp else 0.0
    return dataclasses.replace(p.cell, gms=gms, cmff=role.cmff, sink_share=sink, g_damp=damp,
                               g_unit=getattr(p, role.unit), **extra)


@h.generator
def Section(p: SectionParams) -> h.Module:
    m = h.Module()
    for name in ("inp", "inn", "outp", "outn", "vdd", "vss", "en", "vbp", "vbs", "vcas", "vcm", "vbn", "vdeg"):
        m.add(h.Inout(name=name))
    v1p, v1n, v2p, v2n = (m.add(h.Signal(name=n)) for n in ("v1p", "v1n", "v2p", "v2n"))
    common = dict(vdd=m.vdd, vss=m.vss, en=m.en, vbn=m.vbn, vbp=m.vbp, vbs=m.vbs, vcas=m.vcas, vcm=m.vcm, vdeg=m.vdeg)
    nodes = {"in": (m.inp, m.inn), "v1": (v1p, v1n), "v2": (v2p, v2n), "vo": (m.outp, m.outn)}
    for role in cells(p.damping, p.cmff):
        cell = GmCell(cell_params(p, role))
        conns = {}
        for k, (_, node, sign) in enumerate(role.pairs):
            pos, neg = nodes[node] if sign > 0 else nodes[node][::-1]  # a sign is a crossing of the pair
            conns[f"in{k}p"], conns[f"in{k}n"] = pos, neg
        out = nodes[role.out]
        m.add(cell(outp=out[0], outn=out[1], **conns, **common), name=f"x{role.name.lower()}")
    for tag, c, (np_, nn) in (("c1", p.c1, (v1p, v1n)), ("c2", p.c2, (v2p, v2n))):
        m.add(mim(c, p.c_unit_max)(c0=np_, c1=m.vss), name=f"{tag}p")
        m.add(mim(c, p.c_unit_max)(c0=nn, c1=m.vss), name=f"{tag}n")
    return m
