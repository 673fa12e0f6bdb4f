"""Gm-C realisation of the all-pass cascade: element values and a linear node model.

Each all-pass biquad (a, b) of the normalised prototype is realised as
H = 1 - 2 BP, fully differential (differential quantities, per-side capacitors):

    C1 dV1/dt = gi Vin - gq V1 - g12 V2      bandpass node   (cell A: 3 input pairs)
    C2 dV2/dt = g21 V1                       lowpass node    (cell B: 1 input pair)
    gL Vo     = gx Vin - gy V1               output summer   (cell C: 3 input pairs,
                                                              gL is a pair fed back from Vo)

With gq = a w0 C1, gi = k1 gq and g12 g21 = b w0^2 C1 C2, V1/Vin = k1 a w0 s /(s^2 + a w0 s + b w0^2)
is a bandpass peaking at k1, and gx = gL, gy = 2 gL / k1 make Vo/Vin the all-pass
(s^2 - a w0 s + b w0^2)/(s^2 + a w0 s + b w0^2).

Why this form: every integrating node only drives gates, and the section output
is a resistive node (1/gL) that drives the next section's gates, so sections
cascade without loading one another.  (A capacitor returned to the section
input, the other common Gm-C all-pass, needs a voltage-source input and loads
the previous section's integrating node.)

Node scaling: |V1/Vin| peaks at k1 = `v1_peak`; k2 = g21/(w0 C2) is set so that
V2 peaks at `v2_peak` times the input over the band.  Larger internal swings
lower the noise that the integrators add relative to the signal (and the
summer's gy), at the cost of larger signals at the pairs those nodes feed.

The node model carries what the transistor level adds -- finite DC gain
(output conductance per node), one parasitic pole per transconductor and
parasitic capacitance per node -- so the hand analysis can budget them, and
the same element list writes the behavioural netlist of the ideal bench.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

IN = "in"  # the filter input (an ideal source in benches)
GND = "gnd"


@dataclass(frozen=True)
class SectionValues:
    """Element values of one all-pass biquad (S and F; half-circuit gm, per-side C)."""

    a: float
    b: float
    gi: float
    gq: float
    g12: float
    g21: float
    c1: float
    c2: float
    g_sum: float  # gx = gL = g_sum
    gy: float  # = 2 g_sum / v1_peak

    def w0(self) -> float:
        return self.gq / (self.a * self.c1)


def section_values(a: float, b: float, f_norm: float, g_unit: float, v2_peak: float = 1.0,
                   g_sum: float | None = None, v1_peak: float = 1.0) -> SectionValues:
    """gq = g21 = g_unit, gi = v1_peak * g_unit; C1, C2 and g12 follow from (a, b), w0 and the scaling.

    V1 = v1_peak * BP peaks at v1_peak; V2/Vin = v1_peak * k2 * a/(s^2 + a s + b) with
    k2 = g21/(w0 C2) chosen so that V2 peaks at v2_peak over the band; the summer weights
    gy = 2 g_sum / v1_peak so that Vo = Vin - 2 BP still.
    """
    w0 = 2.0 * math.pi * f_norm
    w = np.linspace(0.0, 1.0, 2001)
    lp_peak = float(np.max(np.abs(a / ((1j * w) ** 2 + a * 1j * w + b))))
    k2 = v2_peak / (v1_peak * lp_peak)
    c1 = g_unit / (a * w0)
    c2 = g_unit / (k2 * w0)
    g12 = b * w0 * c1 / k2
    gs = g_sum if g_sum else g_unit
    return SectionValues(a, b, v1_peak * g_unit, g_unit, g12, g_unit, c1, c2, gs, 2.0 * gs / v1_peak)


@dataclass(frozen=True)
class Gm:
    name: str
    out: str
    inp: str
    g: float
    sign: int  # +1 or -1 (a crossing of the differential wires)
    cell: str  # the transconductor cell (one output stage, one CMFB) it belongs to


@dataclass(frozen=True)
class Cap:
    name: str
    a: str
    b: str  # GND for a grounded per-side capacitor
    c: float


@dataclass
class Network:
    gms: list[Gm]
    caps: list[Cap]
    nodes: list[str]  # unknown nodes; the last is the output

    @property
    def output(self) -> str:
        return self.nodes[-1]

    def cells(self) -> dict[str, list[Gm]]:
        out: dict[str, list[Gm]] = {}
        for g in self.gms:
            out.setdefault(g.cell, []).append(g)
        return out


def network(secs: list[SectionValues]) -> Network:
    gms: list[Gm] = []
    caps: list[Cap] = []
    nodes: list[str] = []
    vin = IN
    for k, sv in enumerate(secs, 1):
        v1, v2, vo = f"v1_{k}", f"v2_{k}", f"vo_{k}"
        a, b, c = f"A{k}", f"B{k}", f"C{k}"
        gms += [
            Gm(f"i{k}", v1, vin, sv.gi, +1, a),
            Gm(f"q{k}", v1, v1, sv.gq, -1, a),
            Gm(f"f{k}", v1, v2, sv.g12, -1, a),
            Gm(f"l{k}", v2, v1, sv.g21, +1, b),
            Gm(f"x{k}", vo, vin, sv.g_sum, +1, c),
            Gm(f"y{k}", vo, v1, sv.gy, -1, c),
            Gm(f"o{k}", vo, vo, sv.g_sum, -1, c),
        ]
        caps += [Cap(f"c1_{k}", v1, GND, sv.c1), Cap(f"c2_{k}", v2, GND, sv.c2)]
        nodes += [v1, v2, vo]
        vin = vo
    return Network(gms, caps, nodes)


@dataclass
class Parasitics:
    """What a real transconductor adds, applied to every cell alike."""

    dc_gain: float = math.inf  # gm / gout of each input pair (node gout = sum(gm)/A0)
    f_pole: float = math.inf  # Hz, first parasitic pole of every transconductor
    c_node: float = 0.0  # F, parasitic capacitance to ground per node and side
    g_scale: float = 1.0  # every gm (process, temperature, trim)
    c_scale: float = 1.0  # every capacitor
    g_faults: dict[str, float] = field(default_factory=dict)  # gm name -> factor


def _matrices(net: Network, par: Parasitics, s: complex):
    idx = {n: i for i, n in enumerate(net.nodes)}
    n = len(net.nodes)
    y = np.zeros((n, n), dtype=complex)
    j = np.zeros(n, dtype=complex)
    h = 1.0 / (1.0 + s / (2 * math.pi * par.f_pole)) if math.isfinite(par.f_pole) else 1.0
    for g in net.gms:
        val = g.g * par.g_scale * par.g_faults.get(g.name, 1.0)
        o = idx[g.out]
        if math.isfinite(par.dc_gain):
            y[o, o] += val / par.dc_gain
        if g.inp == IN:
            j[o] += g.sign * h * val
        else:
            y[o, idx[g.inp]] -= g.sign * h * val
    for c in net.caps:
        yc = s * c.c * par.c_scale
        for p, q in ((c.a, c.b), (c.b, c.a)):
            if p in (GND, IN):
                continue
            y[idx[p], idx[p]] += yc
            if q == IN:
                j[idx[p]] += yc
            elif q != GND:
                y[idx[p], idx[q]] -= yc
    for node in net.nodes:
        y[idx[node], idx[node]] += s * par.c_node
    return y, j


def response(net: Network, f: np.ndarray, par: Parasitics | None = None) -> np.ndarray:
    """Node voltages per unit input, shape (len(f), nodes); the last column is the output."""
    par = par or Parasitics()
    out = np.zeros((len(f), len(net.nodes)), dtype=complex)
    for m, fk in enumerate(f):
        y, j = _matrices(net, par, 2j * math.pi * fk)
        out[m] = np.linalg.solve(y, j)
    return out


def injection_gains(net: Network, f: np.ndarray, par: Parasitics | None = None) -> np.ndarray:
    """Output voltage per unit current injected into each node, shape (len(f), nodes)."""
    par = par or Parasitics()
    n = len(net.nodes)
    e = np.zeros(n)
    e[-1] = 1.0
    out = np.zeros((len(f), n), dtype=complex)
    for m, fk in enumerate(f):
        y, _ = _matrices(net, par, 2j * math.pi * fk)
        out[m] = np.linalg.solve(y.T, e)
    return out
