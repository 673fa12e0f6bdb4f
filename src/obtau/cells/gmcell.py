"""Fully differential transconductor cell with common-mode feedback.

One output node pair, any number of input pairs summing into it (one circuit
idea: a multi-input Gm stage).  Per input pair k with transconductance Gm_k,
a pseudo-differential pair (no tail, see docs/hand_analysis.md section 4):

* two nfet_01v8_lvt input devices, W = w_pair * Gm_k / gm_ref, L = l_pair, each drawn
  as two parallel halves (m = 2, the layout's common-centroid units),
* each source to ground through an nfet_01v8_lvt in triode, gate `vdeg` from the
  bias: the source degeneration when enabled (the bias's loop holds it at
  r_deg_ratio x the bias resistor, drawn deg_scale x w_deg wide) and the
  power-down switch when not (vdeg at ground).

Per output side: an nfet_01v8_lvt cascode (gate vcas), a static pfet_01v8_lvt load
(long, gate vbp from the bias's replica) and a short pfet_01v8_lvt load that the
CMFB steers.

CMFB: an amplifier with gain.  Two nfet_01v8_lvt pairs, each with an nfet_03v3_nvt
tail and an enable switch, compare outp and outn with vcm; the sense devices'
drains carry a pfet diode, the reference devices' drains are the high-impedance
output vcmfb that drives the steered loads (a rising output common mode raises
vcmfb: negative feedback).  MIM capacitors from vcmfb to each output compensate
the loop (Miller); differentially they are capacitance to a quiet node.  Common
mode feedforward (optional, per input): a replica pair on the same inputs into a
pfet diode that mirrors half its current into each output.  `en` low pulls the
CMFB nodes, and so the steered loads, to VDD; the bias parks vbp at VDD.  See
docs/hand_analysis.md sections 4 and 7 for why each piece is there.
"""

import math

import hdl21 as h

from .devices import MIM, MimParams, drawn_width, nlvt, nnat, plvt
from .resistor import composite


def w_deg_drawn(w_deg: float, deg_scale: float, ratio: float) -> float:
    """um, drawn width of a degeneration device for `ratio` unit pairs."""
    return round(w_deg * deg_scale * ratio, 3)


def mim_cc(c: float):
    side = math.sqrt(c / 2.0e-15) - 0.15
    return MIM(MimParams(w=round(side, 3), l=round(side, 3)))


@h.paramclass
class GmCellParams:
    gms = h.Param(dtype=tuple, desc="Gm of each input pair, S (half-circuit)")
    gm_ref = h.Param(dtype=float, desc="S, Gm of the reference pair (w_pair, w_deg)")
    i_ref = h.Param(dtype=float, desc="A, device current of the reference pair at vcm")
    cmff = h.Param(dtype=tuple, desc="indices of the inputs that get a common-mode feedforward", default=())
    cmff_scale = h.Param(dtype=float, desc="the feedforward replica's size / its pair's", default=1.0)
    j_ff = h.Param(dtype=float, desc="A/um, the feedforward mirror's density (default: the static loads')",
                   default=0.27e-6)
    l_ff = h.Param(dtype=float, desc="um, the feedforward mirror's length (default: the static loads')", default=8.0)
    w_pair = h.Param(dtype=float, desc="um, reference input device width", default=2.0)
    l_pair = h.Param(dtype=float, desc="um, input device length", default=0.5)
    w_deg = h.Param(dtype=float, desc="um, reference degeneration width (its size at gate = VDD nominal)",
                    default=4.0)
    deg_scale = h.Param(dtype=float, desc="drawn degeneration width / w_deg (the bias's vdeg loop sets its R)",
                        default=3.0)
    l_deg = h.Param(dtype=float, desc="um, degeneration length", default=1.0)
    j_load = h.Param(dtype=float, desc="A/um, pfet load current density", default=0.27e-6)
    l_load = h.Param(dtype=float, desc="um, pfet load length", default=8)
    w_load_max = h.Param(dtype=float, desc="um, pfet load finger width at most", default=8.0)
    static_share = h.Param(dtype=float, desc="fraction of the load current in the static (vbp) part", default=0.7)
    sink_share = h.Param(dtype=float, desc="a fixed nfet sink per side, as a share of the side current: with "
                         "the loads all steered, it keeps the output defined when the inputs turn off", default=0.0)
    j_sink = h.Param(dtype=float, desc="A/um, sink density (same as the bias's vbs diode)", default=1.5e-6)
    l_sink = h.Param(dtype=float, desc="um, sink length (long: high output resistance)", default=4.0)
    j_ctrl = h.Param(dtype=float, desc="A/um, CMFB-steered load density", default=2.0e-6)
    l_ctrl = h.Param(dtype=float, desc="um, CMFB-steered load length (short: small gate capacitance)", default=1.0)
    cmfb_share = h.Param(dtype=float, desc="CMFB amplifier tail current / side current", default=0.1)
    i_t_min = h.Param(dtype=float, desc="A, least CMFB amplifier tail current", default=1.0e-6)
    j_cmd = h.Param(dtype=float, desc="A/um, CMFB amplifier pfet mirror", default=2e-6)
    l_cmd = h.Param(dtype=float, desc="um, CMFB amplifier pfet mirror", default=1.0)
    c_comp = h.Param(dtype=float, desc="F, CM Miller capacitor from the CMFB output to each output", default=100e-15)
    j_cm = h.Param(dtype=float, desc="A/um, CMFB sense device density (gm/Id about 15 at l_pair)", default=3.48e-6)
    j_cas = h.Param(dtype=float, desc="A/um, cascode current density", default=3.5e-6)
    w_nat_per_a = h.Param(dtype=float, desc="um per A of native tail current", default=0.5e6)
    l_nat = h.Param(dtype=float, desc="um, native tail length", default=0.9)
    g_damp = h.Param(dtype=float, desc="S per side: a differential resistor across the outputs (0: none), the "
                     "bias resistor's composite, so that it tracks the pairs' Gm over temperature", default=0.0)
    r_ref = h.Param(dtype=float, desc="ohm, the reference composite (rx_l, rn_l) at typical", default=19.49e3)
    rx_l = h.Param(dtype=float, desc="um, xhigh_po length of the reference composite (0.69 um wide)", default=2.5)
    rn_l = h.Param(dtype=float, desc="um, n-diffusion length of the reference composite (0.5 um wide)", default=50.0)
    g_unit = h.Param(dtype=float, desc="S, Gm of one unit pair: each input pair is drawn as round(Gm / g_unit) "
                     "identical units (two halves each, one degeneration device each), so that pairs whose Gm "
                     "ratio sets a section's Q are the same device at every corner (0: one unit, width scaled "
                     "with Gm)", default=0.0)


def side_current(p: GmCellParams) -> float:
    return sum(g / p.gm_ref for g in p.gms) * p.i_ref


def cmff_current(p: GmCellParams) -> float:
    """Per-side current the feedforward mirrors supply (the CMFB loads carry the rest)."""
    return sum(p.gms[k] / p.gm_ref for k in p.cmff) * p.i_ref


def _pload(p: GmCellParams, current: float, fast: bool = False):
    """pfet_01v8_lvt load for `current`, in equal fingers of at most w_load_max: the static kind at
    (j_load, l_load), or the fast kind (j_ctrl, l_ctrl) for the CMFB-steered part."""
    j, l = (p.j_ctrl, p.l_ctrl) if fast else (p.j_load, p.l_load)
    w = current / j
    nf = max(1, math.ceil(w / p.w_load_max))
    return plvt(round(max(w / nf, 0.42), 2), l, m=nf)


def _pmirror(p: GmCellParams, current: float):
    """pfet_01v8_lvt of the common-mode feedforward mirror for `current` (j_ff, l_ff: faster than the
    static loads, so that it cancels the common-mode current at the second harmonic too)."""
    w = current / p.j_ff
    nf = max(1, math.ceil(w / p.w_load_max))
    return plvt(round(max(w / nf, 0.42), 2), p.l_ff, m=nf)


def units(p: GmCellParams, g: float) -> int:
    """Units an input pair of Gm g is drawn as (cells.gmcell.GmCellParams.g_unit)."""
    return max(1, round(g / p.g_unit)) if p.g_unit > 0 else 1


def pair_half(w: float) -> float:
    """Width of one half of an input device of total width w, as the layout draws it (devices.drawn_width)."""
    return drawn_width(w / 2)


@h.generator
def GmCell(p: GmCellParams) -> h.Module:
    m = h.Module()
    for name in ("outp", "outn", "vdd", "vss", "en", "vbn", "vbp", "vbs", "vcas", "vcm", "vdeg"):
        m.add(h.Inout(name=name))
    cp, cn = m.add(h.Signal(name="casp")), m.add(h.Signal(name="casn"))  # input drains: cascode sources
    for k, g in enumerate(p.gms):
        r = g / p.gm_ref
        inp, inn = m.add(h.Inout(name=f"in{k}p")), m.add(h.Inout(name=f"in{k}n")) 
        # in{k}p pulls current from outn's side: outp rises (positive Gm)
        # each input device as the layout draws it: n units of two parallel halves (common centroid
        # A B B A per unit); the units of every pair of a cell are one device (see g_unit)
        n = units(p, g)
        half = pair_half(p.w_pair * r / n)
        if p.deg_scale > 0:
            sa, sb = m.add(h.Signal(name=f"s{k}a")), m.add(h.Signal(name=f"s{k}b"))
            m.add(nlvt(half, p.l_pair, m=2 * n)(d=cn, g=inp, s=sa, b=m.vss), name=f"min{k}a")
            m.add(nlvt(half, p.l_pair, m=2 * n)(d=cp, g=inn, s=sb, b=m.vss), name=f"min{k}b")
            w_d = w_deg_drawn(p.w_deg, p.deg_scale, r / n)
            m.add(nlvt(w_d, p.l_deg, m=n)(d=sa, g=m.vdeg, s=m.vss, b=m.vss), name=f"mdeg{k}a")
            m.add(nlvt(w_d, p.l_deg, m=n)(d=sb, g=m.vdeg, s=m.vss, b=m.vss), name=f"mdeg{k}b")
        else:  # no degeneration: the cascode (vcas at ground) is the branch's off switch
            m.add(nlvt(half, p.l_pair, m=2 * n)(d=cn, g=inp, s=m.vss, b=m.vss), name=f"min{k}a")
            m.add(nlvt(half, p.l_pair, m=2 * n)(d=cp, g=inn, s=m.vss, b=m.vss), name=f"min{k}b")
    i_side = side_current(p)
    w_cas = round(i_side / p.j_cas, 2)
    m.add(nlvt(w_cas, 0.5)(d=m.outp, g=m.vcas, s=cp, b=m.vss), name="mcasp")
    m.add(nlvt(w_cas, 0.5)(d=m.outn, g=m.vcas, s=cn, b=m.vss), name="mcasn")
    # common-mode feedforward: a replica pair on the same inputs, summed into a pfet diode that
    # mirrors half of its current into each output: the common-mode current of those inputs is
    # supplied here, at any level, and their differential current is left alone
    for k in p.cmff:
        r = p.gms[k] / p.gm_ref
        ff, fa, fb = (m.add(h.Signal(name=f"ff{k}{t}")) for t in ("d", "a", "b"))
        inp, inn = m.get(f"in{k}p"), m.get(f"in{k}n")
        # the replica is cmff_scale of the pair (its current with it); the mirror gives each output the
        # pair's common-mode current, 1 / (2 cmff_scale) of the diode's
        w_ff = max(0.42, round(p.w_pair * r * p.cmff_scale, 3))
        m.add(nlvt(w_ff, p.l_pair)(d=ff, g=inp, s=fa, b=m.vss), name=f"mff{k}a")
        m.add(nlvt(w_ff, p.l_pair)(d=ff, g=inn, s=fb, b=m.vss), name=f"mff{k}b")
        w_sw = max(0.42, round(w_deg_drawn(p.w_deg, max(p.deg_scale, 1.0), r) * p.cmff_scale, 3))
        m.add(nlvt(w_sw, p.l_deg)(d=fa, g=m.vdeg, s=m.vss, b=m.vss), name=f"mffdeg{k}a")
        m.add(nlvt(w_sw, p.l_deg)(d=fb, g=m.vdeg, s=m.vss, b=m.vss), name=f"mffdeg{k}b")
        i_ff = 2 * r * p.i_ref * p.cmff_scale
        m.add(_pmirror(p, i_ff)(d=ff, g=ff, s=m.vdd, b=m.vdd), name=f"mffd{k}")
        m.add(_pmirror(p, r * p.i_ref)(d=m.outp, g=ff, s=m.vdd, b=m.vdd), name=f"mffp{k}")
        m.add(_pmirror(p, r * p.i_ref)(d=m.outn, g=ff, s=m.vdd, b=m.vdd), name=f"mffn{k}")
        m.add(plvt(1.0, 0.35)(d=ff, g=m.en, s=m.vdd, b=m.vdd), name=f"mffoff{k}")
    i_sink = p.sink_share * i_side
    if i_sink > 0:
        w_s = i_sink / p.j_sink
        nf = max(1, math.ceil(w_s / p.w_load_max))
        for side, out in (("p", m.outp), ("n", m.outn)):
            m.add(nlvt(round(w_s / nf, 2), p.l_sink, m=nf)(d=out, g=m.vbs, s=m.vss, b=m.vss), name=f"msink{side}")
    i_load = i_side - cmff_current(p) + i_sink
    # loads: a static part from the bias's vbp (long, quiet) and a CMFB-steered part (short: small gate)
    i_static, i_ctrl = p.static_share * i_load, (1 - p.static_share) * i_load
    vcf = m.add(h.Signal(name="vcmfb"))
    for side, out in (("p", m.outp), ("n", m.outn)):
        if i_static > 0:
            m.add(_pload(p, i_static)(d=out, g=m.vbp, s=m.vdd, b=m.vdd), name=f"mls{side}")
        m.add(_pload(p, i_ctrl, fast=True)(d=out, g=vcf, s=m.vdd, b=m.vdd), name=f"ml{side}")
    # CMFB amplifier with gain: two pairs compare outp and outn with vcm; the sense devices' drains
    # carry the pfet diode, the reference devices' drains are the high-impedance output vcmfb.  An
    # output common mode that rises sends more current through the diode and less into the
    # reference devices, so vcmfb rises and the steered loads supply less: negative feedback.
    i_t = max(p.cmfb_share * i_side, p.i_t_min)
    w_cm = max(0.42, round(i_t / 2 / p.j_cm, 2))
    vcd = m.add(h.Signal(name="vcdiode"))
    for side, out in (("p", m.outp), ("n", m.outn)):
        cs, ct = m.add(h.Signal(name=f"cms{side}")), m.add(h.Signal(name=f"cmt{side}"))
        m.add(nlvt(w_cm, p.l_pair)(d=vcd, g=out, s=cs, b=m.vss), name=f"mcm{side}s")
        m.add(nlvt(w_cm, p.l_pair)(d=vcf, g=m.vcm, s=cs, b=m.vss), name=f"mcm{side}r")
        m.add(nnat(max(0.42, round(p.w_nat_per_a * i_t, 2)), p.l_nat)(d=cs, g=m.vbn, s=ct, b=m.vss),
              name=f"mcmt{side}")
        m.add(nlvt(1.0, 0.15)(d=ct, g=m.en, s=m.vss, b=m.vss), name=f"mcmsw{side}")
    w_d = max(0.42, round(i_t / p.j_cmd, 2))
    m.add(plvt(w_d, p.l_cmd)(d=vcd, g=vcd, s=m.vdd, b=m.vdd), name="mdcd")
    m.add(plvt(w_d, p.l_cmd)(d=vcf, g=vcd, s=m.vdd, b=m.vdd), name="mdcm")
    # CM Miller compensation: differentially these are capacitors to a quiet node (absorbed in C1, C2)
    cc = mim_cc(p.c_comp)
    m.add(cc(c0=vcf, c1=m.outp), name="ccp")
    m.add(cc(c0=vcf, c1=m.outn), name="ccn")
    # damping: a resistor across the outputs, drawn as two composite halves to a centre node (symmetric);
    # per side it is a conductance g_damp for the differential signal and none for the common mode
    if p.g_damp > 0:
        scale = 2.0 / p.g_damp / p.r_ref / 2  # each half: R/2 of the composite
        mid = m.add(h.Signal(name="rdc"))
        composite(m, m.outp, mid, "dp", 0.69, p.rx_l * scale, 0.5, p.rn_l * scale)
        composite(m, m.outn, mid, "dn", 0.69, p.rx_l * scale, 0.5, p.rn_l * scale)
    m.add(plvt(1.0, 0.35)(d=vcf, g=m.en, s=m.vdd, b=m.vdd), name="mpdcf")
    m.add(plvt(1.0, 0.35)(d=vcd, g=m.en, s=m.vdd, b=m.vdd), name="mpdcd")
    return m
