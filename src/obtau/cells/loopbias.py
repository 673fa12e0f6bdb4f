"""Bias with a Gm-setting loop (candidate, hand analysis section 15): reference current, the loop's vcm,
loads, cascode and tail lines.  The same pins as cells.bias.Bias.

* Reference current: a constant-gm core, nfet_01v8_lvt M1 (diode) and M2 (K x M1) with the
  composite resistor (cells.resistor) in M2's source; a pfet_01v8_lvt mirror closes the loop.
  Its current i_ref only feeds the bias lines: no Gm in the filter depends on it.
* Start-up: while the core sits at zero current and `en` is high, a weak inverter on M1's gate
  turns on a pull-down on the pfet mirror gate.
* `vcm`: the Gm-setting loop (cells.gmloop) on a replica of the signal pair makes every pair's Gm
  a trimmed ratio of 1/R; vcm is the gate common mode of every pair and the level every CMFB holds.
* `vbp`: a replica of one unit pair at vcm, with its cascode, drives a pfet diode: the static
  loads of the cells mirror it, so they supply a fixed share of whatever current the loop sets.
* `vcas`: an nfet diode at the cascodes' current density standing on a resistor: the cascodes hold
  the pairs' drains at i_ref x R_cas, a few tenths of a volt, whatever vcm the loop sets.
* `vbs`: the cells' sink bias; `vbn`: a native diode for the CMFB tails.
* `vdeg`: the enable level, buffered: the gate of every source switch (and degeneration).
* `en` low: the pfet gates go to VDD, vcas, vbn and vdeg to ground; every path from VDD to ground
  has an off nfet in series.  The logic (enable and trim inverters, start-up) is standard-Vt: an
  lvt inverter leaks hundreds of nA at the hot, fast corner.
"""

import hdl21 as h

from .devices import RXHIGH, ResParams, nlvt, nnat, nsvt, plvt, psvt
from .gmloop import GmLoop, GmLoopParams
from .bias import _mirror, bias_module, enable_and_core
from .resistor import composite


@h.paramclass
class LoopBiasParams:
    i_ref = h.Param(dtype=float, desc="A, reference current of the constant-gm core", default=5e-6)
    k = h.Param(dtype=int, desc="M2/M1 size ratio", default=4)
    w1 = h.Param(dtype=float, desc="um, M1 width", default=1.0)
    l1 = h.Param(dtype=float, desc="um, core device length", default=1.0)
    rx_w = h.Param(dtype=float, desc="um, xhigh_po width (a kit width)", default=0.69)
    rx_l = h.Param(dtype=float, desc="um, xhigh_po length", default=2.5)
    rn_w = h.Param(dtype=float, desc="um, n-diffusion width", default=0.5)
    rn_l = h.Param(dtype=float, desc="um, n-diffusion length", default=50.0)
    trim_bits = h.Param(dtype=int, desc="bits of the Gm trim", default=4)
    trim_step = h.Param(dtype=float, desc="trim LSB as a fraction of the mid-code Gm", default=0.04)
    trim_mid = h.Param(dtype=int, desc="the code at which Gm is nominal", default=8)
    w_pmir = h.Param(dtype=float, desc="um, pfet mirror unit width (carries i_ref)", default=4.0)
    l_pmir = h.Param(dtype=float, desc="um, pfet mirror length", default=2.0)
    # the cells' unit pair (the replicas copy it)
    w_pair = h.Param(dtype=float, desc="um, cells' unit input device width", default=2.0)
    l_pair = h.Param(dtype=float, desc="um", default=0.5)
    w_deg = h.Param(dtype=float, desc="um, cells' unit degeneration width (0: the cells have none)", default=0.0)
    l_deg = h.Param(dtype=float, desc="um", default=1.0)
    i_pair_ref = h.Param(dtype=float, desc="A, device current of the cells' unit pair at typical", default=6.5e-6)
    j_cas = h.Param(dtype=float, desc="A/um, the cells' cascode density", default=3.5e-6)
    j_load = h.Param(dtype=float, desc="A/um, pfet load density (static loads)", default=0.266e-6)
    j_pdiode = h.Param(dtype=float, desc="A/um, the Gm loop's pfet diode, mirror and error device (l_pmir)",
                       default=0.15e-6)
    l_load = h.Param(dtype=float, desc="um", default=8.0)
    w_nat_per_a = h.Param(dtype=float, desc="um per A, native tails", default=0.5e6)
    j_sink = h.Param(dtype=float, desc="A/um, the cells' sink density", default=1.5e-6)
    l_sink = h.Param(dtype=float, desc="um, the cells' sink length", default=4.0)
    l_nat = h.Param(dtype=float, desc="um", default=0.9)
    l_rcas = h.Param(dtype=float, desc="um, xhigh_po (rx_w wide) under the vcas diode: the pairs' drain level "
                     "i_ref x R_cas", default=44.0)
    gm_r = h.Param(dtype=float, desc="the unit pair's Gm times the core resistor at the mid code (the loop's "
                   "target: Gm_unit = gm_r / R)", default=1.3)
    loop = h.Param(dtype=GmLoopParams, desc="the Gm-setting loop (its replica, DAC and resistor are filled in "
                   "from the fields above by loop_params)", default=GmLoopParams(w_unit=1.0, l_pair=1.0))


def loop_params(p: LoopBiasParams) -> GmLoopParams:
    """The loop, with its replica copied from the cells' unit pair and its DAC sized for gm_r."""
    import dataclasses

    base = p.loop
    # Gm_rep = m_mid / R_d = m_mid / (r_scale R): the mid code gives Gm_unit = gm_r / R
    return dataclasses.replace(base, w_unit=p.w_pair, l_pair=p.l_pair, w_deg=p.w_deg, l_deg=p.l_deg,
                               m_mid=p.gm_r * base.r_scale, w_cas=round(p.i_pair_ref / p.j_cas, 2),
                               w_load=round(p.i_pair_ref / p.j_pdiode, 2),
                               w_sink=round(p.i_ref / p.j_sink, 2), l_sink=p.l_sink,
                               trim_bits=p.trim_bits, trim_mid=p.trim_mid, trim_step=p.trim_step,
                               w_pmir=p.w_pmir, l_pmir=p.l_pmir, rx_w=p.rx_w, rx_l=p.rx_l, rn_w=p.rn_w,
                               rn_l=p.rn_l)


@h.generator
def LoopBias(p: LoopBiasParams) -> h.Module:
    m = bias_module(p.trim_bits)
    vdd, vss, en = m.vdd, m.vss, m.en
    enb, vpg = enable_and_core(m, p, lambda top, bottom: composite(m, top, bottom, "", p.rx_w, p.rx_l, p.rn_w, p.rn_l))
    # vdeg: the enable level, buffered, for every source switch (and degeneration) gate
    m.add(psvt(2.0, 0.35)(d=m.vdeg, g=enb, s=vdd, b=vdd), name="mdegp")
    m.add(nsvt(1.0, 0.35)(d=m.vdeg, g=enb, s=vss, b=vss), name="mdegn")
    # the Gm-setting loop: vcm; its trim DAC switches on for a high trim bit
    trimb = {}
    for i in range(p.trim_bits):
        tb = trimb[f"trimb{i}"] = m.add(h.Signal(name=f"trimb{i}"))
        m.add(psvt(0.42, 0.35)(d=tb, g=m.get(f"trim{i}"), s=vdd, b=vdd), name=f"mtinvp{i}")
        m.add(nsvt(0.42, 0.35)(d=tb, g=m.get(f"trim{i}"), s=vss, b=vss), name=f"mtinvn{i}")
    m.add(GmLoop(loop_params(p))(vdd=vdd, vss=vss, en=en, enb=enb, vpg=vpg, vbs=m.vbs, vcas=m.vcas, vsw=m.vdeg, vcm=m.vcm,
                                 **trimb), name="xloop")
    # vbp: a unit pair device at vcm (with the cells' cascode and degeneration) into the static-load diode
    rd, rs = m.add(h.Signal(name="rbpd")), m.add(h.Signal(name="rbps"))
    if p.w_deg > 0:
        m.add(nlvt(p.w_pair, p.l_pair)(d=rd, g=m.vcm, s=rs, b=vss), name="mrepbp")
        m.add(nlvt(p.w_deg, p.l_deg)(d=rs, g=m.vdeg, s=vss, b=vss), name="mdegbp")
    else:
        m.add(nlvt(p.w_pair, p.l_pair)(d=rd, g=m.vcm, s=vss, b=vss), name="mrepbp")
    m.add(nlvt(round(p.i_pair_ref / p.j_cas, 2), 0.5)(d=m.vbp, g=m.vcas, s=rd, b=vss), name="mcasbp")
    m.add(plvt(round(p.i_pair_ref / p.j_load, 2), p.l_load)(d=m.vbp, g=m.vbp, s=vdd, b=vdd), name="mpbp")
    m.add(plvt(1.0, 0.35)(d=m.vbp, g=en, s=vdd, b=vdd), name="mpbpoff")
    # cascode gate: an nfet diode at the cascodes' density standing on a resistor, so the cascodes hold
    # the pairs' drains at i_ref x R_cas (a few tenths of a volt, whatever vcm the loop sets)
    vc1, vc2 = m.add(h.Signal(name="vc1")), m.add(h.Signal(name="vc2"))
    m.add(_mirror(p, 1.0)(d=m.vcas, g=vpg, s=vdd, b=vdd), name="mpcas")
    m.add(nlvt(round(p.i_ref / p.j_cas, 2), 0.5)(d=m.vcas, g=m.vcas, s=vc1, b=vss), name="mcas1")
    m.add(RXHIGH(ResParams(w=p.rx_w, l=p.l_rcas))(r0=vc1, r1=vc2, sub=vss), name="rcas")
    m.add(nlvt(2.0, 0.15)(d=vc2, g=en, s=vss, b=vss), name="mcassw")
    m.add(nlvt(0.5, 0.15)(d=m.vcas, g=enb, s=vss, b=vss), name="mcasoff")
    # sink bias: an nfet diode at the cells' sink density
    m.add(_mirror(p, 1.0)(d=m.vbs, g=vpg, s=vdd, b=vdd), name="mpbs")
    m.add(nlvt(round(p.i_ref / p.j_sink, 2), p.l_sink)(d=m.vbs, g=m.vbs, s=vss, b=vss), name="mnbs")
    m.add(nlvt(0.5, 0.15)(d=m.vbs, g=enb, s=vss, b=vss), name="mbsoff")
    # native tail bias for the CMFB pairs
    m.add(_mirror(p, 1.0)(d=m.vbn, g=vpg, s=vdd, b=vdd), name="mpbn")
    m.add(nnat(round(p.w_nat_per_a * p.i_ref, 2), p.l_nat)(d=m.vbn, g=m.vbn, s=vss, b=vss), name="mnbn")
    m.add(nlvt(0.5, 0.15)(d=m.vbn, g=enb, s=vss, b=vss), name="mbnoff")
    return m
