"""obtau top cell: bias and two cascaded all-pass sections, sized from obtau.design."""

import re
from pathlib import Path

import hdl21 as h

from ..design import FilterDesign, current, sections
from . import devices
from .bias import Bias, BiasParams
from .loopbias import LoopBias, LoopBiasParams
from .biquad import Section, SectionParams, cell_params, cells
from .gmcell import GmCellParams, pair_half

TOP = "obtau"
TRIM_BITS = 4
TRIM_MID = 8  # the code at which the bias resistor is nominal
# vcm: the input common mode the driver must use; trim0..3: the bias resistor trim code (trim0 is the LSB)
PINS = ("inp", "inn", "outp", "outn", "vdd", "vss", "en", "vcm") + tuple(f"trim{i}" for i in range(TRIM_BITS))


ROUTE_CAPS = Path(__file__).with_name("route_caps.toml")
ROUTE_NODES = ("c1", "c2", "co")  # per section: the two integrating nodes and the section output


def route_caps(path: Path = ROUTE_CAPS) -> tuple:
    """The back-annotated routing capacitance per section, (c1, c2, co) in F per side: the two
    integrating nodes and the section's output ((): none yet; co 0 where not measured)."""
    import tomllib

    if not path.exists():
        return ()
    data = tomllib.loads(path.read_text())
    return tuple(tuple(float(s.get(n, 0.0)) for n in ROUTE_NODES) for s in data.get("section", []))


def floorplan(path: Path = ROUTE_CAPS) -> dict:
    """The layout floorplan the routing capacitance was measured on ({}: none yet)."""
    import tomllib

    return tomllib.loads(path.read_text()).get("floorplan", {}) if path.exists() else {}


def write_route_caps(caps: dict[int, dict[str, float]], source: str, plan: dict, path: Path = ROUTE_CAPS) -> Path:
    lines = ["# Routing and shield capacitance on the integrating nodes (c1, c2) and on each section's output",
             f"# (co), per side (F), back-annotated from the extracted layout ({source}) by `make backannotate`;",
             "# do not edit.  cells.top subtracts c1/c2 from the drawn MIM capacitors so the laid-out nodes hold",
             "# the synthesized C; co goes to the pre-layout simulation netlist as an estimate (the time scale",
             "# is centred with it).  The layout keeps the floorplan it was measured on.", "",
             "[floorplan]", f"row_w = {plan['row_w']:g}", f"sides = {list(plan['sides'])}", ""]
    for k in sorted(caps):
        lines += ["[[section]]"] + [f"{n} = {caps[k][n]:.4e}" for n in ROUTE_NODES if n in caps[k]] + [""]
    path.write_text("\n".join(lines))
    return path


def trim_pins() -> str:
    return " ".join(f"trim{i}" for i in range(TRIM_BITS))


def trim_sources(code: int, vdd: float) -> str:
    """Bench sources that set the trim pins to `code` (ideal: the trim is static digital)."""
    if not 0 <= code < 2**TRIM_BITS:
        raise ValueError(f"trim code {code} out of range")
    return "\n".join(f"vtrim{i} trim{i} 0 {vdd if code >> i & 1 else 0}" for i in range(TRIM_BITS))


@h.paramclass
class TopParams:
    c_par = h.Param(dtype=float, desc="F, node parasitic subtracted from the drawn integrating capacitors", default=0.0)
    c_route = h.Param(dtype=tuple, desc="per section (c1, c2, co): F per side, the layout's routing and shield "
                      "capacitance on the integrating nodes (back-annotated, also subtracted) and on the "
                      "section output (a pre-layout estimate only)", default=())
    c_scale = h.Param(dtype=float, desc="time-scale centring: the synthesized integrating capacitance is "
                      "multiplied by this (benches.ac.centre sets it: the synthesized delay shape at the mid code)",
                      default=1.0)
    a0_comp = h.Param(dtype=float, desc="A0 that gq is compensated for (0: none)", default=0.0)
    gm_cal = h.Param(dtype=float, desc="in-cell Gm of a reference pair over its bench Gm (sizes the pairs)", default=1.0)


NAMES = ("gi", "gq", "g12", "g21", "gx", "gy", "gl")
LATCH_LEVEL = 0.1  # V: a node this far from vcm is not a CMFB offset but a latched common mode
REQ_RANGE = (0.5, 2.0)  # a calibrated Gm request outside this range of its target means a broken measurement


def targets(d: FilterDesign) -> list[dict]:
    """The Gm and C each section must realise (from the synthesis)."""
    return [dict(gi=sv.gi, gq=sv.gq, g12=sv.g12, g21=sv.g21, gx=sv.g_sum, gy=sv.gy, gl=sv.g_sum, c1=sv.c1, c2=sv.c2)
            for sv in sections(d)]


def section_params(d: FilterDesign, tp: TopParams, cell: GmCellParams, cal: list[dict] | None = None) -> list[SectionParams]:
    """Requested sizes: the targets, corrected by a calibration when one is given
    (per-pair Gm factors, node parasitics to subtract, the bandpass node's output conductance)."""
    out = []
    for k, t in enumerate(targets(d)):
        c = cal[k] if cal else {}
        g = {n: c.get("req_" + n, t[n]) for n in NAMES}
        if tp.a0_comp and not cal:
            g["gq"] = t["gq"] - (t["gi"] + t["gq"] + t["g12"]) / tp.a0_comp
        r1, r2, _ = tp.c_route[k] if k < len(tp.c_route) else (0.0, 0.0, 0.0)
        out.append(SectionParams(**g, c1=tp.c_scale * t["c1"] - c.get("c_par1", tp.c_par) - r1,
                                 c2=tp.c_scale * t["c2"] - c.get("c_par2", tp.c_par) - r2,
                                 cell=cell, b_sink=d.b_sink, damping=d.damping, cmff=d.cmff,
                                 **({"g_unit": d.g_unit, "g_sum": d.g_sum} if d.unit_pairs else {})))
    return out


def calibrate(d: FilterDesign, tp: TopParams, cell: GmCellParams, bias: BiasParams, folder, iterations: int = 2,
              progress=print, cm: list[dict] | None = None, start: list[dict] | None = None) -> list[dict]:
    """Characterise every cell as sized, correct the requested Gm toward the targets and measure the
    node parasitics; repeat.  Returns the calibration that section_params takes."""
    from ..benches import ngspice
    from .calibrate import prepare, read

    tg = targets(d)
    roles = cells(d.damping, d.cmff)
    cal = [dict(x) for x in start] if start else [dict() for _ in tg]
    for it in range(iterations):
        sps = section_params(d, tp, cell, cal if (it or start) else None)
        jobs = []
        for k, sp in enumerate(sps):
            lv = cm[k] if cm else {}
            for role in roles:
                jobs.append((k, role, cell_params(sp, role), tuple(lv.get(node, 0.0) for _, node, _ in role.pairs)))
        progress(f"  calibration pass {it + 1}/{iterations}: {len(jobs)} cells")
        runs = [prepare(j[2], bias, folder / f"it{it}_s{j[0] + 1}{j[1].name}", cm=j[3]) for j in jobs]
        ngspice.run_many([r for r, _ in runs], progress=progress)
        res = [read(r.folder, n) for r, n in runs]
        meas = {}
        for (k, role, _, _), r in zip(jobs, res):
            meas[(k, role.name)] = r
            for (n, _, _), gm_got in zip(role.pairs, r["gm"]):
                # the damping the bandpass node needs is gq; its own output conductance provides part of it
                want = tg[k][n] - (r["g_out"] if n == "gq" else 0.0)
                # the next request: the last one, scaled by how far the cell fell short
                req = getattr(sps[k], n) * want / max(gm_got, 1e-12)
                _check_request(k, role.name, n, req, tg[k][n], gm_got, getattr(sps[k], n))
                cal[k]["req_" + n] = req
            if role.damp:
                # the resistor and the pairs' own output conductance together make the damping
                n = role.damp
                req = getattr(sps[k], n) + tg[k][n] - r["g_out"]
                _check_request(k, role.name, n, req, tg[k][n], r["g_out"], getattr(sps[k], n))
                cal[k]["req_" + n] = req
        for k in range(len(tg)):
            cal[k]["g_out_a"] = meas[(k, "A")]["g_out"]
            par = {}
            for role in roles:
                r = meas[(k, role.name)]
                par[role.out] = par.get(role.out, 0.0) + r["c_out"]
                for (_, node, _), c_in in zip(role.pairs, r["c_in"]):
                    par[node] = par.get(node, 0.0) + c_in
            cal[k]["c_par1"], cal[k]["c_par2"] = par["v1"], par["v2"]
            cal[k]["measured"] = {role.name: meas[(k, role.name)] for role in roles}
    return cal


def _check_request(k: int, cell: str, n: str, req: float, target: float, got: float, asked: float) -> None:
    from ..benches import ngspice

    if not REQ_RANGE[0] <= req / target <= REQ_RANGE[1]:
        raise ngspice.SimError(f"section {k + 1} cell {cell}: {n} measured {got * 1e6:.1f} uS for a "
                               f"request of {asked * 1e6:.1f} uS; calibration refused")


def build(d: FilterDesign | None = None, tp: TopParams = TopParams(), pair: dict | None = None,
          cal: list[dict] | None = None) -> h.Module:
    """The top module.  `pair` is the simulated reference pair (obtau.analysis.hand.pair)."""
    d = d or current()
    if pair is None:
        from ..analysis.hand import pair as sim_pair

        pair = sim_pair(d)
    cell, bias = parts(d, tp, pair)
    m = h.Module(name=TOP)
    for name in PINS:
        m.add(h.Inout(name=name))
    lines = {"vcm": m.vcm, **{n: m.add(h.Signal(name=n)) for n in ("vbp", "vbs", "vcas", "vbn", "vdeg")}}
    trims = {f"trim{i}": m.get(f"trim{i}") for i in range(TRIM_BITS)}
    m.add(bias_generator(bias)(vdd=m.vdd, vss=m.vss, en=m.en, **lines, **trims), name="xbias")
    prev = (m.inp, m.inn)
    secs = section_params(d, tp, cell, cal)
    for k, sp in enumerate(secs, 1):
        last = k == len(secs)
        out = (m.outp, m.outn) if last else (m.add(h.Signal(name=f"o{k}p")), m.add(h.Signal(name=f"o{k}n")))
        m.add(Section(sp)(inp=prev[0], inn=prev[1], outp=out[0], outn=out[1], vdd=m.vdd, vss=m.vss, en=m.en,
                          **lines), name=f"xs{k}")
        prev = out
    return m


def parts(d: FilterDesign, tp: TopParams, pair: dict) -> tuple[GmCellParams, BiasParams | LoopBiasParams]:
    cell = GmCellParams(gms=(), gm_ref=pair["gm"] * tp.gm_cal, i_ref=pair["i_dev"], w_pair=d.w_pair, l_pair=d.l_pair,
                        w_deg=d.w_deg, l_deg=d.l_deg, deg_scale=d.deg_scale, l_load=d.l_load,
                        **{"cmff_scale": d.cmff_scale, **d.cell_extra})
    # the bias's replicas from the cells' unit half-device (cells A and B: g_unit per unit pair)
    w_half = pair_half(d.w_pair * d.g_unit / cell.gm_ref) if d.unit_pairs and d.unit_replicas else 0.0
    return cell, bias_params(d, pair["i_dev"], w_half)


def bias_params(d: FilterDesign, i_unit: float, w_unit_half: float = 0.0) -> BiasParams | LoopBiasParams:
    """The bias for the design's unit pair carrying i_unit (A) at typical: the constant-gm core with the
    degeneration loop (d.bias == "constgm") or the replica Gm-setting loop ("gmloop")."""
    j_load = GmCellParams(gms=(), gm_ref=1.0, i_ref=1.0).j_load
    if d.bias == "gmloop":
        return LoopBiasParams(trim_bits=TRIM_BITS, trim_mid=TRIM_MID, w_pair=d.w_pair, l_pair=d.l_pair,
                              w_deg=d.w_deg * d.deg_scale, l_deg=d.l_deg, i_pair_ref=i_unit, gm_r=d.gm_r,
                              l_load=d.l_load, j_load=j_load)
    return BiasParams(trim_bits=TRIM_BITS, trim_mid=TRIM_MID, w_pair=d.w_pair, l_pair=d.l_pair, w_deg=d.w_deg,
                      l_deg=d.l_deg, i_pair_ref=i_unit, deg_scale=d.deg_scale, l_load=d.l_load, j_load=j_load,
                      rep_bp=d.rep_bp, w_unit_half=w_unit_half)


def bias_generator(p: BiasParams | LoopBiasParams):
    return LoopBias(p) if isinstance(p, LoopBiasParams) else Bias(p)


def netlist(path, d: FilterDesign | None = None, tp: TopParams = TopParams(), pair: dict | None = None,
            cal: list[dict] | None = None) -> None:
    """Write the block's netlist to `path` (what the layout is drawn from and LVS compares) and,
    beside it as <stem>_est.spice, the pre-layout simulation netlist: the same with the
    back-annotated routing capacitance (tp.c_route) as ideal capacitors on the integrating nodes
    (a bench-side estimate of the layout; never part of the block), and as <stem>_mc.spice the
    same again with every multiplied kit device written as its drawn copies (devices.as_drawn: one
    mismatch draw per copy), on which the Monte Carlo draws run."""
    d = d or current()
    import io

    buf = io.StringIO()
    h.netlist(build(d, tp, pair, cal), buf, fmt="spice")
    text = devices.with_junctions(buf.getvalue())
    path.write_text(text)
    path.with_name(path.stem + "_est.spice").write_text(with_estimates(text, tp.c_route))
    path.with_name(path.stem + "_mc.spice").write_text(with_estimates(devices.as_drawn(text), tp.c_route))


# Pre-layout estimate (bench only) of each connection of the bias resistor's n-diffusion segments: the
# kit's resistor model has no head resistance, and on the netlist with resistance each connection between
# an n-diffusion head and its neighbour (the xhigh_po head or a trim switch) reads 146 to 173 ohm, mean
# 155 ohm over the core copy's nine (tests/test_rcx.py holds the extraction to this within 30 %).  Without
# it the schematic was centred two codes away from the laid-out part, which then ran out of trim codes at
# ss/nom/high (code 15).
R_HEAD_EST = 155.0  # ohm
_ND = re.compile(r"^(x\S+\n\+ )(\S+) (\S+)( vss \n\+ sky130_fd_pr__res_generic_nd\n\+ .*?m='(\d+)'.*\n)", re.M)


def with_head_estimates(text: str, ohm: float = R_HEAD_EST) -> str:
    """The bias subcircuit with `ohm` (over the device's m) in series with both ends of every n-diffusion
    resistor: the estimate of its connections (bench only)."""
    start = text.index(".SUBCKT Bias")
    end = text.index(".ENDS", start)
    body, extra = text[start:end], []

    def head(mm: re.Match) -> str:
        name = mm.group(1).split("\n")[0]
        r = ohm / int(mm.group(5))
        a, b = f"{mm.group(2)}_h{name}", f"{mm.group(3)}_h{name}"
        extra.extend([f"rest{name}a {mm.group(2)} {a} {r:.6g}\n", f"rest{name}b {mm.group(3)} {b} {r:.6g}\n"])
        return f"{mm.group(1)}{a} {b}{mm.group(4)}"

    body = _ND.sub(head, body)
    if not extra:
        raise ValueError("no n-diffusion resistor in the bias subcircuit")
    return text[:start] + body + "* pre-layout estimate of the n-diffusion heads' connections (bench only)\n" + \
        "".join(extra) + text[end:]


def with_estimates(text: str, c_route: tuple) -> str:
    """The netlist with ideal capacitors of c_route to vss: c1/c2 on each section's v1p/v1n/v2p/v2n,
    co on each section's output pair (o<k>p/o<k>n, outp/outn for the last); and the bias resistor's
    head connections (with_head_estimates)."""
    text = with_head_estimates(text)
    outs = []
    for k, (c1, c2, co) in enumerate(c_route, 1):
        m = re.search(rf"\nxxs{k}\n(?:\+ .*\n)*?\+ (Section_\w+)\n", text)
        if not m:
            raise ValueError(f"section {k} not found in the netlist")
        start = text.index(f".SUBCKT {m.group(1)}\n")
        end = text.index(".ENDS", start)
        caps = "".join(f"cest{n}{side} v{n}{side} vss {c:.6e}\n" for n, c in ((1, c1), (2, c2)) for side in "pn")
        text = text[:end] + "* pre-layout estimate of the routing capacitance (bench only)\n" + caps + text[end:]
        if co > 0:
            node = "out" if k == len(c_route) else f"o{k}"
            outs += [f"cesto{k}{side} {node}{side} vss {co:.6e}\n" for side in "pn"]
    if outs:
        start = re.search(rf"^\.SUBCKT {TOP}\s", text, re.M).start()
        end = text.index(".ENDS", start)
        text = text[:end] + "* pre-layout estimate of the section outputs' routing capacitance (bench only)\n" + \
            "".join(outs) + text[end:]
    return text


def loop_nodes(loop: str, vcm: float) -> list[str]:
    """Nodeset terms for the bias's Gm-setting loop (instance path `loop`) near its operating point."""
    return [f"v({loop}.ga)={vcm + 0.045:.3f}", f"v({loop}.gb)={vcm - 0.045:.3f}", f"v({loop}.da)=0.65",
            f"v({loop}.db)=0.5"]


def nodeset(d: FilterDesign | None = None, inst: str = "xdut", vgate: float = 0.6, vpg: float = 0.45) -> str:
    """A .nodeset line that starts the DC solution at the intended common-mode state.

    The pseudo-differential integrator loop also has a latched DC state (hand analysis,
    section 7); small-signal benches start from the intended one, and the enable
    transient bench checks that a real power-up reaches it.  The constant-gm core's pmos gate
    (vpg, about VDD - |Vgs|) is started on the conducting side too: without it, at ff with low
    resistors at 27 C, the operating point converged to a non-physical state (nodes of the bias
    resistors at 16 V, the filter's gain 0.06) and the production trim read garbage."""
    d = d or current()
    vcm = d.vcm
    vals = []
    n = len(sections(d))
    for k in range(1, n + 1):
        sec = f"{inst}.xxs{k}"
        vals += [f"v({sec}.{x})={vcm}" for x in ("v1p", "v1n", "v2p", "v2n")]
        for c in ("xxa", "xxb", "xxc"):
            vals += [f"v({sec}.{c}.vcmfb)={vgate}", f"v({sec}.{c}.vcdiode)={vgate}"]
        if k < n:
            vals += [f"v({inst}.o{k}p)={vcm}", f"v({inst}.o{k}n)={vcm}"]
    vals += [f"v(outp)={vcm}", f"v(outn)={vcm}"]
    vals += bias_nodes(f"{inst}.xxbias", d, vpg)
    return ".nodeset " + " ".join(vals)


def bias_nodes(bias: str, d: FilterDesign | None = None, vpg: float = 0.45) -> list[str]:
    """Nodeset terms that start the bias (instance path `bias`) on its conducting side: the Gm loop's nodes,
    or the constant-gm core's pmos gate.  The core has a second, low-current DC solution; the cell
    characterisation bench found it (vpg 0.66 V against 0.44 V, every Gm a quarter) after a change of the
    bias resistor's geometry only moved the solver's path."""
    d = d or current()
    if d.bias == "gmloop":
        return loop_nodes(f"{bias}.xxloop", d.vcm)
    return [f"v({bias}.vpg)={vpg}"]


def node_levels(folder, d: FilterDesign | None = None, corner_lib: str = "", vdd: float = 1.2, temp: float = 27.0,
                progress=print) -> list[dict]:
    """DC level of every section's signal nodes relative to vcm, from an operating point of the
    netlisted top in `folder` (its pre-layout simulation netlist, obtau_est.spice)."""
    d = d or current()
    from ..benches import ngspice

    n = len(sections(d))
    names = ["v(vcmo)"]
    for k in range(1, n + 1):
        names += [f"v(xdut.xxs{k}.v1p)", f"v(xdut.xxs{k}.v2p)"]
        names += [f"v(xdut.o{k}p)"] if k < n else ["v(outp)"]
    deck = ngspice.render("op.spice", form="op", models=corner_lib, dut="obtau_est.spice", dut_name=TOP, vdd=vdd,
                          nodeset=nodeset(d), temp=temp, nodes=" ".join(names), trim_pins=trim_pins(),
                          trim_sources=trim_sources(TRIM_MID, vdd))
    ngspice.run(ngspice.Run("op", folder, deck))
    vals = {}
    for line in (folder / "ngspice.log").read_text().splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            vals[parts[0].strip()] = float(parts[1])
    vcm = vals["v(vcmo)"]
    out = []
    for k in range(1, n + 1):
        vin = vcm if k == 1 else vals[f"v(xdut.o{k - 1}p)"]
        vo = vals[f"v(xdut.o{k}p)"] if k < n else vals["v(outp)"]
        out.append({"in": vin - vcm, "v1": vals[f"v(xdut.xxs{k}.v1p)"] - vcm, "v2": vals[f"v(xdut.xxs{k}.v2p)"] - vcm,
                    "vo": vo - vcm})
    progress("  node levels from vcm (mV): " + "; ".join(
        f"s{k + 1} " + " ".join(f"{n}={v * 1e3:+.1f}" for n, v in o.items()) for k, o in enumerate(out)))
    worst = max(abs(v) for o in out for v in o.values())
    if worst > LATCH_LEVEL:
        raise ngspice.SimError(f"a signal node sits {worst * 1e3:.0f} mV from vcm: the common mode has latched "
                               f"(hand analysis section 7); the calibration cannot proceed")
    return out
