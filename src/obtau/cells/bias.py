"""Bias and enable: constant-gm reference, replica bias, cascode and tail bias lines.

* Constant-gm core: nfet_01v8_lvt M1 (diode) and M2 (K x M1) with the bias
  resistor in M2's source; a pfet_01v8_lvt mirror closes the loop, so
  gm(M1) = 2 (1 - 1/sqrt(K)) / R.  The resistor is xhigh_po in series with
  n-diffusion in the ratio that cancels their first-order TCs (hand analysis
  section 11); both are kit devices outside the four named ones, for that reason.
* Start-up: while the core sits at zero current and `en` is high, a weak
  inverter on M1's gate turns on a pull-down on the pfet mirror gate.
* Replica: a mirrored copy of the reference current flows into a replica input
  device (with its triode degeneration and cascode) whose gate is tied to the
  cascode drain: that gate voltage is `vcm`, the common mode every cell's CMFB
  holds, so every input device runs at the replica's current density.
* `vbp`: a second replica stack drives a pfet diode: the static loads of the
  cells mirror it.  `vcas`: two stacked nfet diodes.  `vbn`: a native diode for
  the CMFB tails.
* `vdeg`: the gate voltage of every triode degeneration device (the cells' and
  the replicas').  A loop makes a sense copy of the degeneration device (gate
  vdeg, source at ground) carrying a mirrored copy of the reference current show
  the same voltage as a copy of the trimmed bias resistor (deg_copy parallel copies
  of the composite and its trim chain) carrying the same current, so
  R_deg = r_deg_ratio x R: the degeneration tracks the bias resistor over
  temperature, supply and trim, and with gm ~ 1/R from the core the cell's
  Gm = 1/(1/gm + R_deg) tracks 1/R.  The amplifier is a common-gate pair: nfet
  mda (diode) stands on the resistor copy, nfet mdb (gate on mda's) on the sense
  device, each fed by a pfet mirror branch; mdb's drain is vdeg.  A sense device
  of too high a resistance lifts mdb's source, mdb carries less than its pfet
  supplies and vdeg rises: negative feedback.  The only high-impedance node is
  vdeg itself, loaded by all the degeneration gates: a dominant pole.  The
  degeneration devices are drawn deg_scale wider than the reference pair's so
  that vdeg sits well below VDD (headroom at 1.14 V / 85 C and at the high trim
  codes).  At start-up vdeg = 0: the sense device is off, mdb carries nothing,
  and the pfet pulls vdeg up.
* `en` low: the pfet gates go to VDD, vcas, vbn and vdeg to ground, the resistor
  branches open; every path from VDD to ground has an off device in series
  (vdeg at ground turns every degeneration device off: the cells' off switches).
"""

import hdl21 as h

from .devices import RND, RXHIGH, ResParams, nlvt, nnat, nsvt, plvt, psvt
from .gmcell import w_deg_drawn
from .resistor import XHIGH_WIDTHS


@h.paramclass
class BiasParams:
    i_ref = h.Param(dtype=float, desc="A, reference current of the constant-gm core", default=5e-6)
    k = h.Param(dtype=int, desc="M2/M1 size ratio", default=4)
    w1 = h.Param(dtype=float, desc="um, M1 width", default=1.0)
    l1 = h.Param(dtype=float, desc="um, core device length", default=1.0)
    rx_w = h.Param(dtype=float, desc="um, xhigh_po width", default=0.69)
    rx_l = h.Param(dtype=float, desc="um, xhigh_po length", default=2.5)
    # 1 um wide, not 0.5: the kit's generator then draws three diffusion contacts a head, not one.  At 0.5 um
    # each head's single contact (185 ohm in Magic's extraction, beside its local interconnect) put about
    # 300 ohm in series with every trim segment, which the kit's model leaves out: on the extracted netlist
    # with resistance the LSB segment read 1.8 times its value and the trim was not monotonic (code 8
    # slower than code 7).  98.36 um at 1 um is the same resistance as 50 um at 0.5 um (tt, 27 C, the kit's dw).
    rn_w = h.Param(dtype=float, desc="um, n-diffusion width", default=1.0)
    rn_l = h.Param(dtype=float, desc="um, n-diffusion length", default=98.36)
    trim_bits = h.Param(dtype=int, desc="bits of the resistor trim", default=4)
    trim_step = h.Param(dtype=float, desc="trim LSB as a fraction of the nominal resistor", default=0.04)
    trim_mid = h.Param(dtype=int, desc="the code at which the resistor is nominal", default=8)
    w_pmir = h.Param(dtype=float, desc="um, pfet mirror unit width (carries i_ref)", default=4.0)
    l_pmir = h.Param(dtype=float, desc="um, pfet mirror length", default=2.0)
    # replica of the cells' reference pair, scaled to the replica current
    rep_ratio = h.Param(dtype=float, desc="replica current / i_ref", default=2.0)
    w_unit_half = h.Param(dtype=float, desc="um, the cells' unit input half-device (0: replicas scaled in width): "
                          "the replicas are built of copies of it, so that they track the cells' units over the "
                          "corners (a device of another width falls into another model bin)", default=0.0)
    rep_bp = h.Param(dtype=float, desc="the vbp replica's current / i_ref: it alone charges every static load's "
                     "gate at enable (tens of pF), so it sets the enable time at the cold corners", default=2.0)
    w_pair = h.Param(dtype=float, desc="um, cells' reference input width", default=2.0)
    l_pair = h.Param(dtype=float, desc="um", default=0.5)
    w_deg = h.Param(dtype=float, desc="um, cells' reference degeneration width", default=4.0)
    l_deg = h.Param(dtype=float, desc="um", default=1.0)
    i_pair_ref = h.Param(dtype=float, desc="A, device current of the cells' reference pair", default=17.4e-6)
    j_load = h.Param(dtype=float, desc="A/um, pfet load density (static loads)", default=0.266e-6)
    l_load = h.Param(dtype=float, desc="um", default=8.0)
    w_nat_per_a = h.Param(dtype=float, desc="um per A, native tails", default=0.5e6)
    j_sink = h.Param(dtype=float, desc="A/um, the cells' sink density", default=1.5e-6)
    l_sink = h.Param(dtype=float, desc="um, the cells' sink length", default=4.0)
    l_nat = h.Param(dtype=float, desc="um", default=0.9)
    # degeneration gate loop (vdeg)
    deg_scale = h.Param(dtype=float, desc="drawn degeneration width / w_deg (w_deg is its size at gate = VDD nominal)",
                        default=3.0)
    r_deg_ratio = h.Param(dtype=float, desc="R_deg of the reference pair's degeneration (at vcm) / nominal bias "
                          "resistor R (both at tt, 27 C: 1369 ohm / about 20.1 kohm; the loop lands about 5 % below it, "
                          "the calibration absorbs that)", default=0.0681)
    # four copies at one i_ref a branch (was eight at two): the same sense-device Vds, half the resistor area
    # (the 1 um wide diffusion is twice as long) and 10 uA less
    deg_copy = h.Param(dtype=int, desc="parallel copies in the loop's resistor copy (it shows R/deg_copy)", default=4)
    deg_i = h.Param(dtype=float, desc="current of each loop branch / i_ref: with deg_copy it sets the sense "
                    "device's Vds (deg_i i_ref R/deg_copy) to the cells' (about 21 mV)", default=1.0)
    w_dcg = h.Param(dtype=float, desc="um, the loop's common-gate nfets", default=8.0)
    l_dcg = h.Param(dtype=float, desc="um, the loop's common-gate nfets (long: low DIBL, so that their unequal "
                    "drain voltages leave little offset)", default=8.0)


def _resistor(m: h.Module, p: BiasParams, top: h.Signal, bottom: h.Signal, tag: str, mult: int) -> None:
    """The bias resistor from `top` to `bottom`, `mult` parallel copies (m = mult on every device).

    A base composite (xhigh_po + n-diffusion, TC-cancelling ratio) and binary trim segments of the
    same composite; trim bit i high shorts segment i (2^i LSBs), so the resistor is
    R(code) = R_nom (1 + step (max_code - code - (max_code - mid))) and gm ~ 1/R rises with the code."""
    n_max = 2**p.trim_bits - 1
    base = 1.0 - p.trim_step * (n_max - p.trim_mid)
    rmid = m.add(h.Signal(name=f"rmid{tag}"))
    m.add(RXHIGH(ResParams(w=p.rx_w, l=round(p.rx_l * base, 3), m=mult))(r0=top, r1=rmid, sub=m.vss), name=f"rx{tag}")
    node = m.add(h.Signal(name=f"rt0{tag}"))
    m.add(RND(ResParams(w=p.rn_w, l=round(p.rn_l * base, 3), m=mult))(t1=rmid, t2=node, b=m.vss), name=f"rn{tag}")
    for i in range(p.trim_bits):
        mid = m.add(h.Signal(name=f"rtm{i}{tag}"))
        nxt = m.add(h.Signal(name=f"rt{i + 1}{tag}")) if i < p.trim_bits - 1 else bottom
        k = p.trim_step * 2**i
        # the same xhigh_po and n-diffusion split; the segment's xhigh_po at the kit's widest width
        # (5.73 um, as many squares as the base's), so that each segment stays a few squares long
        wide = XHIGH_WIDTHS[-1]
        m.add(RXHIGH(ResParams(w=wide, l=round(p.rx_l * wide / p.rx_w * k, 3), m=mult))(
            r0=node, r1=mid, sub=m.vss), name=f"rxt{i}{tag}")
        m.add(RND(ResParams(w=p.rn_w, l=round(p.rn_l * k, 3), m=mult))(t1=mid, t2=nxt, b=m.vss), name=f"rnt{i}{tag}")
        m.add(nlvt(20.0, 0.15, m=mult)(d=node, g=m.get(f"trim{i}"), s=nxt, b=m.vss), name=f"mtrim{i}{tag}")
        node = nxt


def _mirror(p, ratio: float):
    """pfet_01v8_lvt mirror branch carrying ratio x i_ref (gate vpg)."""
    return plvt(round(p.w_pmir * ratio, 3), p.l_pmir)


def enable_and_core(m: h.Module, p, resistor) -> tuple[h.Signal, h.Signal]:
    """The enable inverter (enb), the constant-gm core with its off switches and its start-up, added to m
    (pins vdd, vss, en); `resistor(top, bottom)` draws the core's resistor.  p: a bias parameter class with
    the core's fields (w1, l1, k, w_pmir, l_pmir).  Returns (enb, vpg: the pfet mirror gate carrying i_ref)."""
    vdd, vss, en = m.vdd, m.vss, m.en
    enb = m.add(h.Signal(name="enb"))
    m.add(psvt(1.0, 0.35)(d=enb, g=en, s=vdd, b=vdd), name="minvp")
    m.add(nsvt(0.5, 0.35)(d=enb, g=en, s=vss, b=vss), name="minvn")
    # constant-gm core: mp1 (diode) over mn2 + R, mp2 over mn1 (diode)
    vpg, vn1, s2, sw1, sw2 = (m.add(h.Signal(name=n)) for n in ("vpg", "vn1", "s2", "sw1", "sw2"))
    m.add(_mirror(p, 1.0)(d=vpg, g=vpg, s=vdd, b=vdd), name="mp1")
    m.add(_mirror(p, 1.0)(d=vn1, g=vpg, s=vdd, b=vdd), name="mp2")
    m.add(nlvt(p.w1, p.l1)(d=vn1, g=vn1, s=sw1, b=vss), name="mn1")
    m.add(nlvt(p.w1, p.l1, m=p.k)(d=vpg, g=vn1, s=s2, b=vss), name="mn2")
    resistor(s2, sw2)
    m.add(nlvt(4.0, 0.15)(d=sw1, g=en, s=vss, b=vss), name="msw1")
    m.add(nlvt(4.0, 0.15)(d=sw2, g=en, s=vss, b=vss), name="msw2")
    m.add(plvt(1.0, 0.35)(d=vpg, g=en, s=vdd, b=vdd), name="mpoff")
    # start-up: su high while vn1 is low and en is high
    su, sup = m.add(h.Signal(name="su")), m.add(h.Signal(name="sup"))
    m.add(psvt(0.42, 0.35)(d=sup, g=enb, s=vdd, b=vdd), name="msuen")
    m.add(plvt(0.42, 8.0)(d=su, g=vss, s=sup, b=vdd), name="msuw")
    m.add(nlvt(1.0, 0.5)(d=su, g=vn1, s=vss, b=vss), name="msun")
    m.add(nsvt(0.5, 0.35)(d=su, g=enb, s=vss, b=vss), name="msuoff")
    m.add(nlvt(0.5, 0.5)(d=vpg, g=su, s=vss, b=vss), name="msu")
    return enb, vpg


PINS = ("vdd", "vss", "en", "vcm", "vbp", "vcas", "vbn", "vbs", "vdeg")  # and trim0..trim<bits-1>


def bias_module(trim_bits: int) -> h.Module:
    """An empty bias module with the pins every bias scheme has (the cells' lines and the trim bits)."""
    m = h.Module()
    for name in PINS + tuple(f"trim{i}" for i in range(trim_bits)):
        m.add(h.Inout(name=name))
    return m


@h.generator
def Bias(p: BiasParams) -> h.Module:
    m = bias_module(p.trim_bits)
    vdd, vss, en = m.vdd, m.vss, m.en
    enb, vpg = enable_and_core(m, p, lambda top, bottom: _resistor(m, p, top, bottom, "", 1))
    # replica stacks: vcm (gate tied to the cascode drain) and vbp (into the static-load diode)
    ratios = {}
    for tag, top, ratio in (("cm", m.vcm, p.rep_ratio), ("bp", m.vbp, p.rep_bp)):
        rd, rs = m.add(h.Signal(name=f"r{tag}d")), m.add(h.Signal(name=f"r{tag}s"))
        if p.w_unit_half > 0:  # 2 n copies of the cells' unit half, one degeneration per two (as in a unit)
            u = p.w_unit_half / p.w_pair  # one half in reference pair devices
            n = max(1, round(ratio * p.i_ref / p.i_pair_ref / (2 * u)))
            r = 2 * n * u
            m.add(nlvt(p.w_unit_half, p.l_pair, m=2 * n)(d=rd, g=m.vcm, s=rs, b=vss), name=f"mrep{tag}")
            m.add(nlvt(w_deg_drawn(p.w_deg, p.deg_scale, 2 * u), p.l_deg, m=n)(d=rs, g=m.vdeg, s=vss, b=vss),
                  name=f"mdeg{tag}")
            ratios[tag] = r * p.i_pair_ref / p.i_ref  # the mirror feeds the copies their cells' density
        else:
            r = ratio * p.i_ref / p.i_pair_ref  # replica size in reference pair devices
            m.add(nlvt(round(p.w_pair * r, 3), p.l_pair)(d=rd, g=m.vcm, s=rs, b=vss), name=f"mrep{tag}")
            m.add(nlvt(w_deg_drawn(p.w_deg, p.deg_scale, r), p.l_deg)(d=rs, g=m.vdeg, s=vss, b=vss), name=f"mdeg{tag}")
            ratios[tag] = ratio
        m.add(nlvt(round(p.w_pair * r * 1.5, 3), 0.5)(d=top, g=m.vcas, s=rd, b=vss), name=f"mcas{tag}")
    m.add(_mirror(p, ratios["cm"])(d=m.vcm, g=vpg, s=vdd, b=vdd), name="mpcm")
    m.add(plvt(round(ratios["bp"] * p.i_ref / p.j_load, 2), p.l_load)(d=m.vbp, g=m.vbp, s=vdd, b=vdd), name="mpbp")
    m.add(plvt(1.0, 0.35)(d=m.vbp, g=en, s=vdd, b=vdd), name="mpbpoff")
    # cascode gate: two stacked nfet diodes fed by i_ref
    vc1 = m.add(h.Signal(name="vc1"))
    m.add(_mirror(p, 1.0)(d=m.vcas, g=vpg, s=vdd, b=vdd), name="mpcas")
    m.add(nlvt(12.0, 0.5)(d=m.vcas, g=m.vcas, s=vc1, b=vss), name="mcas1")
    m.add(nlvt(12.0, 0.5)(d=vc1, g=vc1, s=vss, b=vss), name="mcas2")
    m.add(nlvt(0.5, 0.15)(d=m.vcas, g=enb, s=vss, b=vss), name="mcasoff")
    # sink bias: an nfet diode at the cells' sink density
    m.add(_mirror(p, 1.0)(d=m.vbs, g=vpg, s=vdd, b=vdd), name="mpbs")
    m.add(nlvt(round(p.i_ref / p.j_sink, 2), p.l_sink)(d=m.vbs, g=m.vbs, s=vss, b=vss), name="mnbs")
    m.add(nlvt(0.5, 0.15)(d=m.vbs, g=enb, s=vss, b=vss), name="mbsoff")
    # degeneration gate loop: resistor copy (R / deg_copy) under the diode mda, sense device under mdb
    ra, rb, da = (m.add(h.Signal(name=n)) for n in ("dra", "drb", "dga"))
    swd = m.add(h.Signal(name="swd"))
    _resistor(m, p, ra, swd, "d", p.deg_copy)
    m.add(nlvt(4.0, 0.15, m=p.deg_copy)(d=swd, g=en, s=vss, b=vss), name="mswd")
    # the sense device shows R/deg_copy: deg_copy x r_deg_ratio reference degenerations wide (about 6.5 um, the
    # width class of the cells' devices: narrow devices have another Vt and temperature coefficient)
    w_sense = w_deg_drawn(p.w_deg, p.deg_scale, p.r_deg_ratio * p.deg_copy)
    m.add(nlvt(w_sense, p.l_deg)(d=rb, g=m.vdeg, s=vss, b=vss), name="mdsense")
    m.add(nlvt(p.w_dcg, p.l_dcg)(d=da, g=da, s=ra, b=vss), name="mda")
    m.add(nlvt(p.w_dcg, p.l_dcg)(d=m.vdeg, g=da, s=rb, b=vss), name="mdb")
    m.add(_mirror(p, p.deg_i)(d=da, g=vpg, s=vdd, b=vdd), name="mpda")
    m.add(_mirror(p, p.deg_i)(d=m.vdeg, g=vpg, s=vdd, b=vdd), name="mpdb")
    m.add(nlvt(0.5, 0.15)(d=m.vdeg, g=enb, s=vss, b=vss), name="mdegoff")
    # native tail bias for the CMFB pairs
    m.add(_mirror(p, 1.0)(d=m.vbn, g=vpg, s=vdd, b=vdd), name="mpbn")
    m.add(nnat(round(p.w_nat_per_a * p.i_ref, 2), p.l_nat)(d=m.vbn, g=m.vbn, s=vss, b=vss), name="mnbn")
    m.add(nlvt(0.5, 0.15)(d=m.vbn, g=enb, s=vss, b=vss), name="mbnoff")
    return m
