"""Gm-setting loop: a replica of the signal pair whose Gm is forced to a ratio of 1/R.

The loop sets `vcm`, the gate common mode of every pair in the filter (the CMFBs hold every
signal node there), so that a replica of one unit pair -- the same device, length, current
density, cascode and (when the cells have it) degeneration as the signal pairs -- has

    Gm_rep = (Ia - Ib) / dV = m(code) I_x / (I_x R_d) = m(code) / R_d

* dV: a copy of the bias resistor (composite xhigh_po + n-diffusion, first-order TC
  cancelled), R_d, carries I_x from a pfet mirror; its two halves put the replica's gates at
  vcm + dV/2 (device A) and vcm - dV/2 (device B); vcm is the tap between them.
* Ia - Ib: A's drain (through its cascode) is a pfet diode that also takes the trim DAC's
  m(code) I_x, so it carries Ia - m I_x; its mirror feeds B's cascode drain `db`, which rises
  when Ia - Ib exceeds m I_x (Gm too high).
* R_d is fed from the top by a pfet (mtop) whose gate is db, and drained at the bottom by a fixed
  sink of I_x: a rising db lets ga, vcm and gb fall, and the replica's current and Gm with them.
  dV stays I_x R_d whatever level the loop is at.  The compensation capacitor is on vcm.
* Equilibria: if the replica left saturation not far above its operating point, Ia - Ib would
  fall again there and the loop would latch high; its cascodes are drawn wider than the cells'
  and its pfet diode wide, so that Ia - Ib keeps rising up to vcm = vdd (an initial condition at
  vcm = 1 V returns to the operating point at every corner).  With the replica off, a weak pull-down on db keeps
  mtop on, so vcm = 0 is not an equilibrium either.  While disabled, db and R_d are held at ground.
* Trim: m(code) = m_mid (1 + step (code - mid)), a binary pfet DAC of switched mirror branches
  (switches on for a high trim bit): the filter's time scale C/Gm is trimmed by a current ratio,
  not by switches inside a resistor string at vcm (where an nfet switch has too little gate drive).

Every signal pair at vcm then has Gm = (its width / the replica's) x m(code)/R_d, at every
process corner, temperature and supply: the filter's gm/C moves only as 1/(R C), which the
composite resistor holds over temperature and the per-part trim over process.
See docs/hand_analysis.md section 11.
"""

import math

import hdl21 as h

from .devices import MIM, MimParams, nlvt, plvt
from .resistor import composite


@h.paramclass
class GmLoopParams:
    w_unit = h.Param(dtype=float, desc="um, the replica pair's device width (one unit pair)")
    l_pair = h.Param(dtype=float, desc="um, the signal pairs' length")
    w_deg = h.Param(dtype=float, desc="um, the replica's source degeneration width (0: none, as the cells)",
                    default=0.0)
    l_deg = h.Param(dtype=float, desc="um, degeneration length", default=1.0)
    w_cas = h.Param(dtype=float, desc="um, a cells' cascode for one unit pair device", default=2.0)
    cas_scale = h.Param(dtype=float, desc="the replica's cascodes / w_cas", default=4.0)
    r_scale = h.Param(dtype=float, desc="R_d / the core resistor (each half is half of it)", default=1.0)
    i_x = h.Param(dtype=float, desc="I_x / i_ref (the current through R_d)", default=1.0)
    m_mid = h.Param(dtype=float, desc="DAC current / I_x at the mid code", default=1.3)
    trim_bits = h.Param(dtype=int, desc="trim bits", default=4)
    trim_mid = h.Param(dtype=int, desc="mid code", default=8)
    trim_step = h.Param(dtype=float, desc="DAC LSB / its mid-code current", default=0.04)
    w_pmir = h.Param(dtype=float, desc="um, pfet mirror unit carrying i_ref", default=4.0)
    l_pmir = h.Param(dtype=float, desc="um, pfet mirror length", default=2.0)
    l_dac = h.Param(dtype=float, desc="um, DAC branch length (low density: the LSB stays above the "
                    "minimum width)", default=5.0)
    w_load = h.Param(dtype=float, desc="um, the pfet diode and mirror on the replica drains", default=8.0)
    w_top = h.Param(dtype=float, desc="um, mtop (its gate is the error node)", default=4.0)
    l_top = h.Param(dtype=float, desc="um, mtop", default=1.0)
    i_lim = h.Param(dtype=float, desc="mtop's current limit / I_x", default=3.0)
    i_pull = h.Param(dtype=float, desc="db's pull-down / I_x", default=0.12)
    w_sink = h.Param(dtype=float, desc="um per unit of i_x: the sink at vbs", default=3.33)
    l_sink = h.Param(dtype=float, desc="um, the sink (the bias's vbs diode length)", default=4.0)
    c_comp = h.Param(dtype=float, desc="F, compensation capacitor on vcm (to vss)", default=2.0e-12)
    # the kit composite resistor (as the bias core's)
    rx_w = h.Param(dtype=float, desc="um, xhigh_po width", default=0.69)
    rx_l = h.Param(dtype=float, desc="um, xhigh_po length of the core resistor", default=2.5)
    rn_w = h.Param(dtype=float, desc="um, n-diffusion width", default=0.5)
    rn_l = h.Param(dtype=float, desc="um, n-diffusion length of the core resistor", default=50.0)


def dac_current(p: GmLoopParams, code: int) -> float:
    """DAC current / I_x at `code`."""
    return p.m_mid * (1 + p.trim_step * (code - p.trim_mid))


@h.generator
def GmLoop(p: GmLoopParams) -> h.Module:
    m = h.Module()
    for name in ("vdd", "vss", "en", "enb", "vpg", "vbs", "vcas", "vsw", "vcm"):
        m.add(h.Inout(name=name))
    trims_b = [m.add(h.Inout(name=f"trimb{i}")) for i in range(p.trim_bits)]
    vdd, vss = m.vdd, m.vss
    ga, gb, da, db, ca, cb, lim = (m.add(h.Signal(name=n)) for n in ("ga", "gb", "da", "db", "ca", "cb", "lim"))
    sa, sb = (m.add(h.Signal(name=n)) for n in ("sa", "sb")) if p.w_deg > 0 else (None, None)
    # dV: I_x through R_d (a fixed nfet sink at the bottom), tapped at its middle (vcm); the top is
    # supplied by `mtop`, whose gate is the error node db, through a limit of i_lim x I_x
    m.add(plvt(round(p.w_pmir * p.i_x * p.i_lim, 3), p.l_pmir)(d=lim, g=m.vpg, s=vdd, b=vdd), name="mlim")
    m.add(plvt(p.w_top, p.l_top)(d=ga, g=db, s=lim, b=vdd), name="mtop")
    composite(m, ga, m.vcm, "h1", p.rx_w, p.rx_l * p.r_scale / 2, p.rn_w, p.rn_l * p.r_scale / 2)
    composite(m, m.vcm, gb, "h2", p.rx_w, p.rx_l * p.r_scale / 2, p.rn_w, p.rn_l * p.r_scale / 2)
    m.add(nlvt(round(p.w_sink * p.i_x, 2), p.l_sink)(d=gb, g=m.vbs, s=vss, b=vss), name="msink")
    # the replica pair: A on ga, B on gb, each with the cells' degeneration when they have one
    # each with a cascode like the cells' (gate vcas), so that the replica's drain sits where the cells'
    # pairs' drains sit; drawn cas_scale x wider than the cells' density, so that far above the
    # operating point it still does not starve the replica of Vds (with the wide pfet diode below,
    # Ia - Ib keeps rising with vcm, and the loop has no second equilibrium up there)
    for tag, g, s, c, dr in (("a", ga, sa, ca, da), ("b", gb, sb, cb, db)):
        if p.w_deg > 0:
            m.add(nlvt(p.w_unit, p.l_pair)(d=c, g=g, s=s, b=vss), name=f"mrep{tag}")
            m.add(nlvt(p.w_deg, p.l_deg)(d=s, g=m.vsw, s=vss, b=vss), name=f"mdeg{tag}")
        else:
            m.add(nlvt(p.w_unit, p.l_pair)(d=c, g=g, s=vss, b=vss), name=f"mrep{tag}")
        m.add(nlvt(round(p.w_cas * p.cas_scale, 2), 0.5)(d=dr, g=m.vcas, s=c, b=vss), name=f"mcas{tag}")
    # A's drain: a pfet diode carrying Ia less the trim DAC's current; its mirror feeds B's drain db,
    # which rises when Ia - Ib exceeds the DAC current (Gm too high) and throttles mtop
    m.add(plvt(p.w_load, p.l_pmir)(d=da, g=da, s=vdd, b=vdd), name="mla")
    m.add(plvt(p.w_load, p.l_pmir)(d=db, g=da, s=vdd, b=vdd), name="mlb")
    # the trim DAC into da: a base branch and binary branches, each switched by a pfet
    unit = p.w_pmir * p.i_x * p.m_mid * p.trim_step * p.l_dac / p.l_pmir  # um at l_dac for one LSB
    base = dac_current(p, 0) / (p.m_mid * p.trim_step)  # LSBs always on
    m.add(plvt(round(unit * base, 3), p.l_dac)(d=da, g=m.vpg, s=vdd, b=vdd), name="mdac")
    for i, tb in enumerate(trims_b):
        mid = m.add(h.Signal(name=f"dac{i}"))
        m.add(plvt(round(unit * 2**i, 3), p.l_dac)(d=mid, g=m.vpg, s=vdd, b=vdd), name=f"mdac{i}")
        m.add(plvt(0.42, 0.35)(d=da, g=tb, s=mid, b=vdd), name=f"msdac{i}")
    # compensation: the dominant pole on vcm (to ground; it also filters the CM reference), which
    # sets the enable ramp (mtop's excess current into it) slow enough for the loop to follow
    side = math.sqrt(p.c_comp / 2.0e-15) - 0.15
    m.add(MIM(MimParams(w=round(side, 3), l=round(side, 3)))(c0=m.vcm, c1=vss), name="cc")
    # off: da to vdd; db and gb to ground, so that at enable mtop starts on (its limit sets the ramp) and
    # vcm rises from below into the loop's range
    m.add(plvt(1.0, 0.35)(d=da, g=m.en, s=vdd, b=vdd), name="mdaoff")
    m.add(nlvt(0.5, 0.15)(d=db, g=m.enb, s=vss, b=vss), name="mdboff")
    m.add(nlvt(0.5, 0.15)(d=gb, g=m.enb, s=vss, b=vss), name="mgboff")  # and R_d, vcm with it, to ground
    # a weak pull-down on db (a fixed fraction of the DAC current, so it only offsets the ratio): with
    # the replica off, nothing else would pull db down, and vcm = 0 would be a third equilibrium
    w_pull = p.w_sink * p.i_x * p.i_pull
    k = max(1.0, 0.42 / w_pull)  # kept at the minimum width by a longer device of the same W/L
    m.add(nlvt(round(w_pull * k, 2), round(p.l_sink * k, 2))(d=db, g=m.vbs, s=vss, b=vss), name="mpull")
    return m
