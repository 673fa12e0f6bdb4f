"""obtau top cell: bias and two cascaded all-pass sections, sized from obtau.design."""

import hdl21 as h

from ..design import FilterDesign, sections
from .bias import Bias, BiasParams
from .biquad import Section, SectionParams
from .gmcell import GmCellParams

TOP = "obtau"
PINS = ("inp", "inn", "outp", "outn", "vdd", "vss", "en", "vcm")  # vcm: the input common mode the driver must use


@h.paramclass
class TopParams:
    c_par = h.Param(dtype=float, desc="F, node parasitic subtracted from the drawn integrating capacitors", default=0.0)
    a0_comp = h.Param(dtype=float, desc="A0 that gq is compensated for (0: none)", default=0.0)
    gm_cal = h.Param(dtype=float, desc="in-cell Gm of a reference pair over its bench Gm (sizes the pairs)", default=1.0)


def section_params(d: FilterDesign, tp: TopParams, cell: GmCellParams) -> list[SectionParams]:
    out = []
    for sv in sections(d):
        gq = sv.gq - ((sv.gi + sv.gq + sv.g12) / tp.a0_comp if tp.a0_comp else 0.0)
        out.append(SectionParams(gi=sv.gi, gq=gq, g12=sv.g12, g21=sv.g21, gx=sv.g_sum, gy=sv.gy, gl=sv.g_sum,
                                 c1=sv.c1 - tp.c_par, c2=sv.c2 - tp.c_par, cell=cell))
    return out


def build(d: FilterDesign = FilterDesign(), tp: TopParams = TopParams(), pair: dict | None = None) -> h.Module:
    """The top module.  `pair` is the simulated reference pair (obtau.analysis.hand.pair)."""
    if pair is None:
        from ..analysis.hand import pair as sim_pair

        pair = sim_pair(d)
    cell = GmCellParams(gms=(), gm_ref=pair["gm"] * tp.gm_cal, i_ref=pair["i_dev"], w_pair=d.w_pair, l_pair=d.l_pair,
                        w_deg=d.w_deg, l_deg=d.l_deg, l_load=d.l_load)
    bias = BiasParams(w_pair=d.w_pair, l_pair=d.l_pair, w_deg=d.w_deg, l_deg=d.l_deg, i_pair_ref=pair["i_dev"],
                      l_load=d.l_load, j_load=cell.j_load)
    m = h.Module(name=TOP)
    for name in PINS:
        m.add(h.Inout(name=name))
    lines = {"vcm": m.vcm, **{n: m.add(h.Signal(name=n)) for n in ("vcas", "vbn")}}
    m.add(Bias(bias)(vdd=m.vdd, vss=m.vss, en=m.en, vbp=m.add(h.Signal(name="vbp")), **lines), name="xbias")
    prev = (m.inp, m.inn)
    secs = section_params(d, tp, cell)
    for k, sp in enumerate(secs, 1):
        last = k == len(secs)
        out = (m.outp, m.outn) if last else (m.add(h.Signal(name=f"o{k}p")), m.add(h.Signal(name=f"o{k}n")))
        m.add(Section(sp)(inp=prev[0], inn=prev[1], outp=out[0], outn=out[1], vdd=m.vdd, vss=m.vss, en=m.en,
                          **lines), name=f"xs{k}")
        prev = out
    return m


def netlist(path, d: FilterDesign = FilterDesign(), tp: TopParams = TopParams(), pair: dict | None = None) -> None:
    import io

    buf = io.StringIO()
    h.netlist(build(d, tp, pair), buf, fmt="spice")
    path.write_text(buf.getvalue())


def nodeset(d: FilterDesign = FilterDesign(), inst: str = "xdut", vcm: float = 0.715, vgate: float = 0.44) -> str:
    """A .nodeset line that starts the DC solution at the intended common-mode state.

    The pseudo-differential integrator loop also has a latched DC state (hand analysis,
    section 7); small-signal benches start from the intended one, and the enable
    transient bench checks that a real power-up reaches it."""
    vals = []
    n = len(sections(d))
    for k in range(1, n + 1):
        sec = f"{inst}.xxs{k}"
        vals += [f"v({sec}.{x})={vcm}" for x in ("v1p", "v1n", "v2p", "v2n")]
        for c in ("xxa", "xxb", "xxc"):
            vals += [f"v({sec}.{c}.vcmfb)={vgate}", f"v({sec}.{c}.vcsense)={vgate}"]
        if k < n:
            vals += [f"v({inst}.o{k}p)={vcm}", f"v({inst}.o{k}n)={vcm}"]
    vals += [f"v(outp)={vcm}", f"v(outn)={vcm}"]
    return ".nodeset " + " ".join(vals)
