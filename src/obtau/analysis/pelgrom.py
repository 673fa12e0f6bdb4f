"""Mismatch: the Pelgrom arithmetic (issue 11, item 3; hand analysis section 16).

Three steps, every number computed here:

1. Sensitivities, a bench-side estimate on the ideal Gm-C network (obtau.synthesis.gmc, the
   element list of obtau.design.filter_network, figures by obtau.measure): the magnitude (dB) and
   group delay of the cascade per relative error of each Gm and capacitor of each section, from
   central differences.  From them, per element, the ripple and the linearity per 1 % of error,
   and for given per-element sigmas the 3-sigma ripple and linearity: a root-sum-square, a
   Monte Carlo on the linearised curves (the ripple, a range, and the linearity, a maximum, are
   then evaluated exactly on each drawn curve) and, to check both, a Monte Carlo of the full
   nonlinear network on the same draws (fixed numpy seed).
2. The unit pair's Gm mismatch, measured: one ngspice deck with the bias (constant-gm core and
   the degeneration loop, mid trim code) and K copies of the unit pseudo-differential pair as the
   cells draw it (two halves per input device, its triode degeneration at vdeg, its cascode at
   vcas, drains at the common mode), with the kit's mismatch on: every copy takes its own
   draws, so the spread over the copies is the unit's local mismatch (the bias's own draw is
   common to all copies).  The same deck holds copies of cell C's unit, of the unit at four
   times the area (W and L doubled) to check the 1/sqrt(W L) scaling, and of cell A's static
   load finger (current and output conductance mismatch).  A nominal deck first sizes the units
   to their Gm in situ, as the cell calibration does.
3. Pelgrom: the area factor on every unit that brings the 3-sigma ripple and linearity to the
   issue's targets, and what it costs (gate capacitance on the integrating nodes against the
   parasitic budget of section 5, device area against the area row and section 12).
"""

from __future__ import annotations

import io
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import measure, specification
from ..design import FilterDesign, filter_network, sections
from ..synthesis.gmc import GND, Cap, Network, Parasitics, _matrices, response

# Issue 11, item 3: the share of the ripple (1 dB) and linearity (8 %) rows that mismatch may use at 3 sigma.
RIPPLE_TARGET_DB = 0.8
LINEARITY_TARGET_PCT = 7.5
THREE_SIGMA_Q = 0.5 * (1.0 + math.erf(3.0 / math.sqrt(2.0)))  # one-sided 3-sigma quantile, 0.99865
SEED = 11  # numpy seed of every Monte Carlo here
N_LINEAR = 10000  # draws of the linearised Monte Carlo
N_FULL = 1000  # draws of the full nonlinear network (the check)
EPS = 1e-3  # relative step of the central differences
N_COPIES = 60  # unit copies per ngspice deck (one mismatch draw each)
DECK_SEEDS = 2  # decks (seeds) of N_COPIES each
VD_STEP = 0.005  # V, differential step of the Gm measurement

LABEL = {"i": "gi", "q": "gq", "f": "g12", "l": "g21", "x": "gx", "y": "gy", "o": "gL"}
ORDER = ("gi", "gq", "g12", "g21", "gx", "gy", "gL", "C1", "C2")


# ---------------------------------------------------------------- 1. sensitivities (ideal network)

def element_names(net: Network) -> list[tuple[str, str, int]]:
    """(element name in the network, label, section) of every Gm and capacitor."""
    out = []
    for g in net.gms:
        out.append((g.name, LABEL[g.name[0]], int(g.name[1:])))
    for c in net.caps:
        tag, k = c.name.split("_")
        out.append((c.name, tag.upper(), int(k)))
    return sorted(out, key=lambda e: (e[2], ORDER.index(e[1])))


def scaled(net: Network, factors: dict[str, float]) -> Network:
    """The network with the named Gm and capacitors multiplied by their factors."""
    gms = [replace(g, g=g.g * factors.get(g.name, 1.0)) for g in net.gms]
    caps = [replace(c, c=c.c * factors.get(c.name, 1.0)) for c in net.caps]
    return Network(gms, caps, list(net.nodes))


def fast_output(net: Network, f: np.ndarray) -> np.ndarray:
    """Output per unit input of the ideal network (no parasitics), all frequencies in one batched solve:
    the node equations are Y0 + s Y1 (gmc's own matrices at s = 0 and s = 1)."""
    par = Parasitics()
    y0, j0 = _matrices(net, par, 0.0)
    y1 = _matrices(net, par, 1.0)[0] - y0
    s = 2j * np.pi * np.asarray(f)
    y = y0[None, :, :] + s[:, None, None] * y1[None, :, :]
    rhs = np.broadcast_to(j0, (len(f), len(j0)))[..., None]
    return np.linalg.solve(y, rhs)[:, -1, 0]


def grid() -> tuple[np.ndarray, np.ndarray]:
    t = specification.target()
    f = np.linspace(0.0, t["band_hi_hz"], 801)  # the node-model grid of hand analysis sections 5 and 11
    return f, measure.band(f, t["band_lo_hz"], t["band_hi_hz"])


def figures(f: np.ndarray, h: np.ndarray, sel: np.ndarray) -> dict:
    t = specification.target()
    return measure.summary(f, h, t["band_lo_hz"], t["band_hi_hz"])


@dataclass
class Sensitivity:
    f: np.ndarray  # band points
    names: list[tuple[str, str, int]]  # (network name, label, section)
    mag_db: np.ndarray  # (elements, f): dB per unit relative error
    tau: np.ndarray  # (elements, f): s per unit relative error
    tau0: np.ndarray  # nominal group delay over the band
    mag0_db: np.ndarray  # nominal magnitude over the band
    nominal: dict  # measure.summary of the nominal network
    ripple_per_pct: np.ndarray  # dB per 1 % error of each element alone
    linearity_per_pct: np.ndarray  # %-points of linearity per +1 % error
    swing_per_pct: np.ndarray  # % of the nominal swing per +1 % error
    check: float  # largest relative difference between fast_output and gmc.response


def sensitivities(d: FilterDesign = FilterDesign(), net: Network | None = None) -> Sensitivity:
    net = net or filter_network(d)
    f, sel = grid()
    h0 = fast_output(net, f)
    ref = response(net, f[::50])[:, -1]
    check = float(np.max(np.abs(h0[::50] - ref) / np.abs(ref)))
    nominal = figures(f, h0, sel)
    tau0 = measure.group_delay(f, h0)[sel]
    names = element_names(net)
    mag, tau, rip, lin, sw = [], [], [], [], []
    for name, _, _ in names:
        hp, hm = (fast_output(scaled(net, {name: 1.0 + e}), f) for e in (EPS, -EPS))
        dm = 20.0 * (np.log10(np.abs(hp)) - np.log10(np.abs(hm)))[sel] / (2 * EPS)
        dt = (measure.group_delay(f, hp) - measure.group_delay(f, hm))[sel] / (2 * EPS)
        mag.append(dm)
        tau.append(dt)
        rip.append(0.01 * float(np.max(dm) - np.min(dm)))
        fp, fm = figures(f, hp, sel), figures(f, hm, sel)
        lin.append(0.01 * (fp["linearity_pct"] - fm["linearity_pct"]) / (2 * EPS))
        sw.append(100.0 * 0.01 * (fp["delay_swing_s"] - fm["delay_swing_s"]) / (2 * EPS) / nominal["delay_swing_s"])
    m0 = 20.0 * np.log10(np.abs(h0[sel]))
    return Sensitivity(f[sel], names, np.array(mag), np.array(tau), tau0, m0, nominal, np.array(rip), np.array(lin),
                       np.array(sw), check)


def _lin_ripple(s: Sensitivity, delta: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Ripple (dB) and linearity (% of swing) of the linearised curves for relative errors delta (draws, elements)."""
    fm = s.f - s.f.mean()  # the least-squares line in closed form: residual = tau - mean - slope (f - mean f)
    rip, lin = [], []
    for k in range(0, len(delta), 2000):
        dk = delta[k:k + 2000]
        m = s.mag0_db[None, :] + dk @ s.mag_db
        tau = s.tau0[None, :] + dk @ s.tau
        slope = (tau @ fm) / (fm @ fm)
        r = tau - tau.mean(axis=1, keepdims=True) - slope[:, None] * fm[None, :]
        rip.append(m.max(axis=1) - m.min(axis=1))
        lin.append(100.0 * np.abs(r).max(axis=1) / (tau.max(axis=1) - tau.min(axis=1)))
    return np.concatenate(rip), np.concatenate(lin)


def draws(n: int, elements: int, seed: int = SEED) -> np.ndarray:
    return np.random.default_rng(seed).standard_normal((n, elements))


def linear_mc(s: Sensitivity, sigmas: np.ndarray, z: np.ndarray | None = None) -> dict:
    z = draws(N_LINEAR, len(sigmas)) if z is None else z
    rip, lin = _lin_ripple(s, z * sigmas[None, :])
    return {"ripple": rip, "linearity": lin, "ripple_3s": float(np.quantile(rip, THREE_SIGMA_Q)),
            "linearity_3s": float(np.quantile(lin, THREE_SIGMA_Q))}


def full_mc(net: Network, s: Sensitivity, sigmas: np.ndarray, z: np.ndarray) -> dict:
    """The full nonlinear ideal network for the relative errors z * sigmas (draws, elements)."""
    f, sel = grid()
    rip, lin = [], []
    for row in z * sigmas[None, :]:
        h = fast_output(scaled(net, {name: 1.0 + e for (name, _, _), e in zip(s.names, row)}), f)
        m = figures(f, h, sel)
        rip.append(m["ripple_db"])
        lin.append(m["linearity_pct"])
    rip, lin = np.array(rip), np.array(lin)
    return {"ripple": rip, "linearity": lin, "ripple_3s": float(np.quantile(rip, THREE_SIGMA_Q)),
            "linearity_3s": float(np.quantile(lin, THREE_SIGMA_Q))}


def rss_3sigma(s: Sensitivity, sigmas: np.ndarray) -> dict:
    """First order, as a root-sum-square: each element's ripple range (the shapes assumed aligned) and its
    linearity slope at the nominal point, times 3 sigma."""
    return {"ripple_3s": 3.0 * float(np.sqrt(np.sum((100 * s.ripple_per_pct * sigmas) ** 2))),
            "linearity_3s": s.nominal["linearity_pct"]
            + 3.0 * float(np.sqrt(np.sum((100 * s.linearity_per_pct * sigmas) ** 2)))}


# ---------------------------------------------------------------- unit counts and element sigmas

def unit_counts(d: FilterDesign = FilterDesign()) -> dict[str, int]:
    """Units each Gm of each section is drawn as (cells.gmcell.units with the cell's unit: g_unit for cells
    A and B, g_sum for cell C)."""
    from ..cells.biquad import cells
    from ..cells.gmcell import GmCellParams, units
    from ..cells.top import targets

    out = {}
    lab = {"gi": "i", "gq": "q", "g12": "f", "g21": "l", "gx": "x", "gy": "y", "gl": "o"}
    for k, t in enumerate(targets(d), 1):
        for role in cells(d.damping, d.cmff):
            gu = getattr(d, role.unit) if d.unit_pairs else 0.0
            for n, _, _ in role.pairs:
                out[f"{lab[n]}{k}"] = units(GmCellParams(gms=(), gm_ref=1.0, i_ref=1.0, g_unit=gu), t[n])
    return out


def unit_kind(name: str) -> str:
    """Which unit device a Gm is built of: cell C's pairs (gx, gy, gL) of the summer's unit."""
    return "C" if name[0] in "xyo" else "AB"


def kit_cap_mismatch() -> float:
    """sw_mm_cmim of the kit (relative sigma of a MIM capacitor of 1 um^2: sigma = value / sqrt(area))."""
    import re

    from .spread import _continuous

    text = (_continuous() / "models_global.spice").read_text()
    m = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise KeyError("sw_mm_cmim not found in models_global.spice")
    return float(m.group(1))


def cap_sigma(c: float) -> float:
    """Relative sigma of an integrating capacitor as drawn (cells.biquad.mim: m square units; the kit draws
    one sample per unit, sigma sw_mm_cmim / sqrt(unit area incl. the kit's dw)), averaged over its units."""
    from ..cells.biquad import mim

    p = mim(c, 250e-15).params
    dw = 0.15  # um, the kit's sw_cap_mim_dw (cells.biquad.mim)
    area = (p.w + dw) * (p.l + dw)
    return kit_cap_mismatch() / math.sqrt(area) / math.sqrt(p.m)


def element_sigmas(s: Sensitivity, sigma_unit: dict[str, float], counts: dict[str, int], net: Network,
                   area_factor: float | dict[str, float] = 1.0, caps: bool = True) -> np.ndarray:
    """Relative sigma of every element: a Gm of n units sigma_unit/sqrt(n area_factor) (random, independent
    per unit pair; Pelgrom for the area); a capacitor its kit mismatch (not scaled)."""
    cval = {c.name: c.c for c in net.caps}
    out = []
    for name, _, _ in s.names:
        if name in cval:
            out.append(cap_sigma(cval[name]) if caps else 0.0)
        else:
            kind = unit_kind(name)
            k = area_factor[kind] if isinstance(area_factor, dict) else area_factor
            out.append(sigma_unit[kind] / math.sqrt(counts[name] * k))
    return np.array(out)


def required_area(s: Sensitivity, sigma_unit: dict[str, float], counts: dict[str, int], net: Network,
                  z: np.ndarray | None = None, mix: dict[str, float] | None = None) -> dict:
    """The area factor k on every unit (sigma / sqrt(k)) at which the linearised Monte Carlo's 3-sigma ripple
    and linearity meet the issue's targets; regula falsi in log k on common draws.  `mix`: the units' area
    factors in proportion (k x mix[kind]); default every unit alike."""
    z = draws(N_LINEAR, len(s.names)) if z is None else z
    mix = mix or {"AB": 1.0, "C": 1.0}

    def fig(k: float) -> dict:
        return linear_mc(s, element_sigmas(s, sigma_unit, counts, net, {u: k * w for u, w in mix.items()}), z)

    def solve(key: str, target: float) -> float:
        # the figure falls monotonically with k: regula falsi (Illinois) in log k on [1e-2, 1e4]
        a, b = math.log(1e-2), math.log(1e4)
        fa, fb = fig(math.exp(a))[key] - target, fig(math.exp(b))[key] - target
        if fb > 0:
            return math.inf
        if fa <= 0:
            return math.exp(a)
        side = 0
        for _ in range(40):
            c = (a * fb - b * fa) / (fb - fa)
            fc = fig(math.exp(c))[key] - target
            if abs(fc) < 1e-4 * target or b - a < 1e-5:
                return math.exp(c)
            if fc > 0:
                a, fa = c, fc
                if side == -1:
                    fb *= 0.5
                side = -1
            else:
                b, fb = c, fc
                if side == 1:
                    fa *= 0.5
                side = 1
        return math.exp(c)

    k_rip = solve("ripple_3s", RIPPLE_TARGET_DB)
    k_lin = solve("linearity_3s", LINEARITY_TARGET_PCT)
    k = max(k_rip, k_lin)
    return {"k_ripple": k_rip, "k_linearity": k_lin, "k": k, "factors": {u: k * w for u, w in mix.items()}}


def least_area_mix(s: Sensitivity, sigma_unit: dict[str, float], counts: dict[str, int], net: Network,
                   area: dict[str, float]) -> dict[str, float]:
    """Area factors per unit kind in the proportion that meets a given first-order linearity variance with the
    least total area (Lagrange: the kind's variance V / k against its area A k gives k ~ sqrt(V / A)); `area`:
    today's gate area of each kind in all."""
    sig = element_sigmas(s, sigma_unit, counts, net, caps=False)
    var = {u: 0.0 for u in area}
    for (name, _, _), a_i, sg in zip(s.names, s.linearity_per_pct, sig):
        if sg > 0:
            var[unit_kind(name)] += (100 * a_i * sg) ** 2
    w = {u: math.sqrt(var[u] / area[u]) for u in area}
    norm = max(w.values())
    return {u: w[u] / norm for u in area}


# ---------------------------------------------------------------- 2. the unit pair, measured (ngspice)

@dataclass(frozen=True)
class Unit:
    tag: str
    w_half: float  # um, each of the two halves of an input device
    l: float
    w_deg: float  # um, its degeneration device (gate vdeg)
    l_deg: float
    w_cas: float  # um, the cascode (gate vcas) for this unit's current

    @property
    def gate_area(self) -> float:
        """um^2 of input-device gate per unit pair (two sides, two halves each)."""
        return 4.0 * self.w_half * self.l

    @property
    def deg_area(self) -> float:
        return 2.0 * self.w_deg * self.l_deg


def _bias_netlist(d: FilterDesign, pr: dict) -> str:
    import hdl21 as h

    from ..cells import devices as cdev
    from ..cells import top

    bias = top.bias_params(d, pr["i_dev"])
    m = h.Module(name="pelbias")
    for n in ("vdd", "vss", "en", "vcm", "vbp", "vcas", "vbn", "vbs", "vdeg", "trimhi", "trimlo"):
        m.add(h.Inout(name=n))
    trims = {f"trim{i}": (m.trimhi if bias.trim_mid >> i & 1 else m.trimlo) for i in range(bias.trim_bits)}
    m.add(top.bias_generator(bias)(vdd=m.vdd, vss=m.vss, en=m.en, vcm=m.vcm, vbp=m.vbp, vbs=m.vbs, vcas=m.vcas,
                                   vbn=m.vbn, vdeg=m.vdeg, **trims), name="xb")
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    return cdev.as_drawn(cdev.with_junctions(buf.getvalue()))


def _mos(name: str, d: str, g: str, s: str, b: str, model: str, w: float, l: float) -> str:
    from ..cells.devices import junctions

    j = junctions(w)
    return (f"{name} {d} {g} {s} {b} {model} w={w:.4g} l={l:.4g} " + " ".join(f"{k}={v:.6g}" for k, v in j.items()))


NMOS = "sky130_fd_pr__nfet_01v8_lvt"
PMOS = "sky130_fd_pr__pfet_01v8_lvt"


def _deck(lib: str, units: list[Unit], copies: int, load: tuple[float, float] | None, seed: int | None,
          levels: dict[str, float] | None = None) -> str:
    """The units' copies at the bias's levels: from the bias itself (levels None: its netlist, bias.spice, beside
    the deck) or from ideal sources at given levels (the mismatch decks: the bias's own draw would move every
    copy alike and, pooled over seeds, add to the spread)."""
    c = specification.conditions()
    lines = [f"* obtau unit-pair mismatch deck (analysis/pelgrom.py): {copies} copies per unit", lib,
             f".temp {c['temp_nom']:g}", f"vdd vdd 0 {c['vdd_nom']:g}"]
    if seed is not None:
        lines.append(f".options seed={seed}")
    if levels is None:
        lines += [".include bias.spice", f"ven en 0 {c['vdd_nom']:g}", f"vthi trimhi 0 {c['vdd_nom']:g}",
                  "vtlo trimlo 0 0", "xb vdd 0 en vcm vbp vcas vbn vbs vdeg trimhi trimlo pelbias"]
    else:
        lines += [f"vb{n} {n} 0 {levels[n]:.9g}" for n in LEVELS]
    # gates at vcm + vcs +- vd/2 (vcs: a common-mode step, the Gm's sensitivity to Vgs), drains at vcm
    lines += ["ecm cmy 0 vcm 0 1", "vcs cmx cmy 0", "eout vo 0 vcm 0 1", "vd vdn 0 dc 0 ac 1",
              "egp gp cmx vdn 0 0.5", "egn gn cmx vdn 0 -0.5"]
    currents = []
    for u in units:
        lines += [f"vg{u.tag}p gp gp{u.tag} 0", f"vg{u.tag}n gn gn{u.tag} 0"]
        for k in range(copies):
            for side, gate in (("a", f"gp{u.tag}"), ("b", f"gn{u.tag}")):
                n = f"{u.tag}_{k}{side}"
                lines += [_mos(f"x{n}h{h_}", f"c{n}", gate, f"s{n}", "0", NMOS, u.w_half, u.l) for h_ in (1, 2)]
                lines += [_mos(f"x{n}d", f"s{n}", "vdeg", "0", "0", NMOS, u.w_deg, u.l_deg),
                          _mos(f"x{n}c", f"o{n}", "vcas", f"c{n}", "0", NMOS, u.w_cas, 0.5),
                          f"v{n} o{n} vo 0"]
                currents.append(f"i(v{n})")
    loads = []
    if load:
        lines += ["vlx lx 0 dc 0", "elx lxx vo lx 0 1"]  # the load drains at vcm + vlx
        for k in range(copies):
            lines += [_mos(f"xl{k}", f"dl{k}", "vbp", "vdd", "vdd", PMOS, load[0], load[1]), f"vl{k} dl{k} lxx 0"]
            loads.append(f"i(vl{k})")
    ctl = [".control", "option numdgt=12", "op", "wrdata op.dat " + " ".join(f"v({n})" for n in LEVELS),
           f"dc vd {-VD_STEP:g} {VD_STEP:g} {VD_STEP:g} vcs {-VD_STEP:g} {VD_STEP:g} {VD_STEP:g}"]
    for k in range(0, len(currents), 16):
        ctl.append(f"wrdata dc{k // 16}.dat " + " ".join(currents[k:k + 16]))
    if loads:
        ctl.append(f"dc vlx {-VD_STEP:g} {VD_STEP:g} {VD_STEP:g}")
        for k in range(0, len(loads), 16):
            ctl.append(f"wrdata ld{k // 16}.dat " + " ".join(loads[k:k + 16]))
    ctl += ["ac lin 1 1e6 1e6", "wrdata ac.dat " + " ".join(f"i(vg{u.tag}p)" for u in units),
            "echo done > done", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


LEVELS = ("vcm", "vdeg", "vcas", "vbp")


def _table(folder: Path, stem: str) -> np.ndarray:
    """The y columns of the wrdata files stem0.dat, stem1.dat, ...: (vectors, points)."""
    from ..benches import ngspice

    cols, k = [], 0
    while (folder / f"{stem}{k}.dat").exists():
        t = ngspice.read_table(folder / f"{stem}{k}.dat")
        cols += [t[:, 2 * j + 1] for j in range(t.shape[1] // 2)]
        k += 1
    return np.array(cols)


def _read_deck(folder: Path, units: list[Unit], copies: int, load: bool) -> dict:
    from ..benches import ngspice

    cur = _table(folder, "dc")  # (copies x 2 sides per unit, 9 points: vd inner, vcs outer)
    out = {"op": dict(zip(LEVELS, ngspice.read_table(folder / "op.dat")[0, 1::2]))}
    i = 0
    for u in units:
        gm, idev = [], []
        for _ in range(copies):
            di = (cur[i] - cur[i + 1]).reshape(3, 3)  # [vcs][vd]: the drains' source currents, side a - side b
            i += 2
            # half-circuit Gm = d(ia - ib)/d(vd), at each common-mode step
            gm.append(np.abs(di[:, 2] - di[:, 0]) / (2 * VD_STEP))
            idev.append(0.5 * (cur[i - 2][4] + cur[i - 1][4]))
        gm = np.array(gm)
        out[u.tag] = {"gm": gm[:, 1], "i_dev": np.abs(np.array(idev)),
                      "s_vgs": (gm[:, 2] - gm[:, 0]) / (2 * VD_STEP) / gm[:, 1]}
    ac = ngspice.read_table(folder / "ac.dat")
    for j, u in enumerate(units):
        # side a's gates take +0.5 V of the 1 V differential drive: C per side and unit
        out[u.tag]["c_in"] = abs(ac[0, 3 * j + 2]) / (2 * math.pi * 1e6 * 0.5) / copies
    if load:
        li = _table(folder, "ld")
        out["load"] = {"i": np.abs(li[:, 1]), "gds": np.abs(li[:, 2] - li[:, 0]) / (2 * VD_STEP)}
    return out


def _units(d: FilterDesign, pr: dict, scale: dict[str, float] | None = None) -> list[Unit]:
    """Cells A/B's and C's unit pairs as the cells draw them (gmcell: half = pair_half(w_pair r / n),
    degeneration w_deg_drawn(w_deg, deg_scale, r / n), r = Gm / gm_ref), widths scaled by `scale`."""
    from ..cells.gmcell import GmCellParams, pair_half, w_deg_drawn

    j_cas = GmCellParams(gms=(), gm_ref=1.0, i_ref=1.0).j_cas
    scale = scale or {}
    out = []
    for tag, g in (("AB", d.g_unit), ("C", d.g_sum)):
        r = g / pr["gm"] * scale.get(tag, 1.0)
        out.append(Unit(tag, pair_half(d.w_pair * r), d.l_pair, w_deg_drawn(d.w_deg, d.deg_scale, r), d.l_deg,
                        round(max(0.42, r * pr["i_dev"] / j_cas), 2)))
    return out


def _load_finger(d: FilterDesign, pr: dict) -> tuple[float, float, int]:
    """Cell A's (section 1) static load: (finger width, length, fingers), as gmcell._pload draws it."""
    from ..cells import top
    from ..cells.biquad import cell_params, cells
    from ..cells.gmcell import _pload, cmff_current, side_current

    cell, _ = top.parts(d, top.TopParams(), pr)
    sp = top.section_params(d, top.TopParams(), cell)[0]
    p = cell_params(sp, cells(d.damping, d.cmff)[0])
    i_load = side_current(p) - cmff_current(p) + p.sink_share * side_current(p)
    dev = _pload(p, p.static_share * i_load)
    return dev.params.w, dev.params.l, dev.params.m


def measure_units(d: FilterDesign = FilterDesign(), pr: dict | None = None, copies: int = N_COPIES,
                  seeds: int = DECK_SEEDS) -> dict:
    """Run the decks; returns the units as drawn, their in-situ Gm, sigma(dGm/Gm) per unit pair, gate
    capacitance, the 4x-area unit's sigma and the static load finger's current and gds mismatch."""
    from ..benches import ngspice
    from ..signoff.corners import Corner, library, typical
    from .hand import pair

    pr = pr or pair(d)
    base = ngspice.BUILD / "pelgrom"
    bias = _bias_netlist(d, pr)
    t = typical()
    # nominal deck: the units at the design's widths, their in-situ Gm; then resized to g_unit and g_sum
    u0 = _units(d, pr)
    f0 = base / "nominal"
    f0.mkdir(parents=True, exist_ok=True)
    (f0 / "bias.spice").write_text(bias)
    ngspice.run(ngspice.Run("pelgrom/nominal", f0, _deck(f".include {library(t)}", u0, 1, None, None)))
    r0 = _read_deck(f0, u0, 1, False)
    scale = {"AB": d.g_unit / float(r0["AB"]["gm"][0]), "C": d.g_sum / float(r0["C"]["gm"][0])}
    u1 = _units(d, pr, scale)
    big = replace(u1[0], tag="AB4", w_half=round(2 * u1[0].w_half, 3), l=2 * u1[0].l, w_deg=round(2 * u1[0].w_deg, 3),
                  l_deg=2 * u1[0].l_deg)
    units = u1 + [big]
    wl, ll, nf = _load_finger(d, pr)
    lib = f".include {library(Corner(t.fet, t.res, t.cap, t.vdd, t.temp, mismatch=True))}"
    seed0 = int(specification.load()["montecarlo"]["seed0"])
    runs = []
    for k in range(seeds):
        fk = base / f"mm_seed{seed0 + k}"
        fk.mkdir(parents=True, exist_ok=True)
        runs.append(ngspice.Run(f"pelgrom/mm{k}", fk, _deck(lib, units, copies, (wl, ll), seed0 + k, r0["op"])))
    ngspice.run_many(runs, jobs=min(2, seeds), progress=lambda _: None)
    res = [_read_deck(r.folder, units, copies, True) for r in runs]
    out = {"units": {u.tag: u for u in units}, "nominal_gm": {u.tag: float(r0[u.tag]["gm"][0]) for u in u0},
           "design_units": {u.tag: u for u in u0}, "samples": copies * seeds, "seeds": list(range(seed0, seed0 + seeds)),
           "op": res[0]["op"], "load_finger": (wl, ll, nf)}
    for u in units:
        gm = np.concatenate([r[u.tag]["gm"] for r in res])
        out[u.tag] = {"gm_mean": float(gm.mean()), "sigma": float(np.std(gm, ddof=1) / gm.mean()),
                      "i_dev": float(np.mean(np.concatenate([r[u.tag]["i_dev"] for r in res]))),
                      "s_vgs": float(np.mean(np.concatenate([r[u.tag]["s_vgs"] for r in res]))),
                      "c_in": float(np.mean([r[u.tag]["c_in"] for r in res]))}
    li = np.concatenate([r["load"]["i"] for r in res])
    lg = np.concatenate([r["load"]["gds"] for r in res])
    out["load"] = {"i": float(li.mean()), "sigma_i": float(np.std(li, ddof=1) / li.mean()), "gds": float(lg.mean()),
                   "sigma_gds": float(np.std(lg, ddof=1) / lg.mean())}
    return out


def _interval(sigma: float, n: int) -> tuple[float, float]:
    """Approximate 95 % interval of a standard deviation estimated from n samples."""
    e = 1.96 / math.sqrt(2.0 * (n - 1))
    return sigma / (1.0 + e), sigma / (1.0 - e)


def kit_vt_mismatch(model: str = NMOS) -> float:
    """A_VT of a kit device (V um): sw_mm_vth0_<model> of models_global (delvto sigma = A_VT / sqrt(W L m))."""
    import re

    from .spread import _continuous

    text = (_continuous() / "models_global.spice").read_text()
    m = re.search(rf"sw_mm_vth0_{re.escape(model)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise KeyError(f"sw_mm_vth0_{model} not found")
    return float(m.group(1))


def node_gate_capacitance(d: FilterDesign, counts: dict[str, int], c_in: dict[str, float]) -> dict[str, float]:
    """Input-pair gate capacitance per side on each node of the network (v1_k, v2_k integrating, vo_k the
    section outputs): the units of every pair the node drives, and the g12 feedforward replica (cmff_scale of
    its pair).  c_in: per unit kind, or per node-independent kind scaled by area factors by the caller."""
    net = filter_network(d)
    out: dict[str, float] = {}
    for g in net.gms:
        if g.inp in net.nodes:
            out[g.inp] = out.get(g.inp, 0.0) + counts[g.name] * c_in[unit_kind(g.name)]
            if g.name.startswith("f"):  # the g12 pair's common-mode feedforward replica on the same gates
                out[g.inp] += d.cmff_scale * counts[g.name] * c_in[unit_kind(g.name)]
    return out


def cost(d: FilterDesign, net: Network, counts: dict[str, int], c_in: dict[str, float],
         factors: dict[str, float]) -> dict:
    """What unit area factors (per kind) cost: the gate capacitance added on every node (the design draws C1 and
    C2 smaller by what it expects, so there its 30 % uncertainty, section 5's convention, is what remains; the
    section outputs have no capacitor to take it from, so there all of it), evaluated on the node model."""
    today = node_gate_capacitance(d, counts, c_in)
    scaled_c = node_gate_capacitance(d, counts, {u: c_in[u] * factors[u] for u in c_in})
    added = {n: scaled_c[n] - today[n] for n in today}
    fct = {c.name: 1.0 + 0.3 * added.get(c.a, 0.0) / c.c for c in net.caps}
    extra = [Cap(f"cg_{n}", n, GND, added[n]) for n in added if n.startswith("vo")]
    base = scaled(net, fct)
    model = Network(base.gms, base.caps + extra, base.nodes)
    f, sel = grid()
    return {"today": today, "scaled": scaled_c, "added": added, "figures": figures(f, fast_output(model, f), sel)}


def analysis(d: FilterDesign = FilterDesign(), pr: dict | None = None, meas: dict | None = None) -> dict:
    """Everything the section prints."""
    net = filter_network(d)
    s = sensitivities(d, net)
    counts = unit_counts(d)
    meas = meas or measure_units(d, pr)
    sig_u = {"AB": meas["AB"]["sigma"], "C": meas["C"]["sigma"]}
    sig = element_sigmas(s, sig_u, counts, net)
    z = draws(N_LINEAR, len(sig))
    lin = linear_mc(s, sig, z)
    full = full_mc(net, s, sig, z[:N_FULL])
    lin_sub = linear_mc(s, sig, z[:N_FULL])
    req = required_area(s, sig_u, counts, net, z)
    sig_req = element_sigmas(s, sig_u, counts, net, req["k"])
    full_req = full_mc(net, s, sig_req, z[:N_FULL])
    lin_req = linear_mc(s, sig_req, z)
    lin_req_sub = linear_mc(s, sig_req, z[:N_FULL])
    u = meas["units"]
    n_kind = {kind: sum(v for nm, v in counts.items() if unit_kind(nm) == kind) for kind in ("AB", "C")}
    mix = least_area_mix(s, sig_u, counts, net, {kind: n_kind[kind] * u[kind].gate_area for kind in n_kind})
    req_mix = required_area(s, sig_u, counts, net, z, mix)
    sig_mix = element_sigmas(s, sig_u, counts, net, req_mix["factors"])
    c_in = {"AB": meas["AB"]["c_in"], "C": meas["C"]["c_in"]}
    return {"mix": mix, "req_mix": req_mix, "full_mix": full_mc(net, s, sig_mix, z[:N_FULL]), "n_kind": n_kind,
            "cost": cost(d, net, counts, c_in, req["factors"]), "cost_mix": cost(d, net, counts, c_in, req_mix["factors"]),
            "c_in": c_in,"net": net, "s": s, "counts": counts, "meas": meas, "sig": sig, "lin": lin, "full": full,
            "lin_sub": lin_sub, "rss": rss_3sigma(s, sig), "req": req, "full_req": full_req, "lin_req": lin_req, "lin_req_sub": lin_req_sub,
            "sig_req": sig_req}


def section(d: FilterDesign = FilterDesign(), pr: dict | None = None, a: dict | None = None) -> list[str]:
    """Hand analysis section 16."""
    from .candidates import load as candidates
    from .hand import area as hand_area

    a = a or analysis(d, pr)
    spec = specification.load()
    rows = spec["rows"]
    s, m, counts, net = a["s"], a["meas"], a["counts"], a["net"]
    secs = sorted({k for _, _, k in s.names})
    idx = {name: i for i, (name, _, _) in enumerate(s.names)}
    by = {(lab, k): name for name, lab, k in s.names}
    L = ["## 16. Mismatch: the Pelgrom arithmetic", "",
         f"Issue 11 asks that the Gm-ratio errors from mismatch leave ripple <= {RIPPLE_TARGET_DB:g} dB and linearity <= "
         f"{LINEARITY_TARGET_PCT:g} % at 3 sigma (limits in force {rows['ripple'].limit:g} dB and {rows['linearity'].limit:g} %). "
         "Computed by `src/obtau/analysis/pelgrom.py`: (1) what each element's error does, on the ideal Gm-C network "
         "(a bench-side estimate: no output conductance, parasitics or nonlinearity); (2) the unit pair's Gm mismatch, "
         "measured with the kit's mismatch models; (3) the unit area that meets the targets, and its cost.", "",
         "### 16.1 Sensitivities (bench-side estimate: the ideal network of section 2)", "",
         f"Each Gm and capacitor of each section moved by +-{100*EPS:g} % (central differences on the node model of "
         "`synthesis/gmc.py`, figures by `obtau.measure` over the band, 801 points). Ripple: the peak-to-peak of the "
         "magnitude change per 1 % error; linearity: the change of the deviation from the least-squares line, in points "
         "of % of swing, per +1 % error; units: how many unit pairs the cell draws for that Gm (`gmcell.units`: cells A "
         "and B of g_unit, cell C of g_sum).", ""]
    head = ["element", "units"]
    for k in secs:
        head += [f"s{k} ripple (dB/%)", f"s{k} linearity (pt/%)", f"s{k} swing (%/%)"]
    tab = []
    for lab in ORDER:
        r = [lab]
        n = {counts.get(by[(lab, k)], None) for k in secs}
        r.append("/".join(str(x) for x in sorted(n)) if None not in n else "-")
        for k in secs:
            i = idx[by[(lab, k)]]
            r += [f"{round(s.ripple_per_pct[i], 3) + 0.0:.3f}", f"{round(s.linearity_per_pct[i], 3) + 0.0:+.3f}",
                  f"{round(s.swing_per_pct[i], 2) + 0.0:+.2f}"]
        tab.append(r)
    L += _tbl(head, tab)
    i_gq = [idx[by[("gq", k)]] for k in secs]
    worst_lin = max(range(len(s.names)), key=lambda i: abs(s.linearity_per_pct[i]))
    L += ["",
          f"The ripple comes from gi, gq, gx and gy alone (the all-pass condition gi gy / gx = 2 gq: about "
          f"{s.ripple_per_pct[i_gq[0]]:.3f} dB per 1 % of their ratio); g12, g21, C1 and C2 keep the section an all-pass "
          "and only move its pole pair (swing and linearity); gL scales the output (no ripple, no delay). The linearity is "
          f"most sensitive to {s.names[worst_lin][1]} of section {s.names[worst_lin][2]} "
          f"({s.linearity_per_pct[worst_lin]:+.2f} points per 1 %): an error of the all-pass ratio puts a zero pair off "
          "the mirror image of the poles, which moves the delay as well as the magnitude. "
          f"Ideal network: linearity {s.nominal['linearity_pct']:.2f} %, ripple {s.nominal['ripple_db']:.1e} dB "
          f"(the batched solver agrees with `gmc.response` to {s.check:.0e}).", ""]

    # 16.2 the unit, measured
    u, op = m["units"], m["op"]
    avt = kit_vt_mismatch()
    L += ["### 16.2 The unit pair's Gm mismatch, measured (ngspice)", "",
          f"One deck per seed ({', '.join(str(x) for x in m['seeds'])}; `.options seed`, the kit's mismatch switch on) "
          f"holds {m['samples'] // len(m['seeds'])} copies of each unit pseudo-differential pair as the cells draw it: "
          "each input device two halves (one mismatch draw per half), its triode degeneration at vdeg, its cascode at "
          "vcas, drains at the common mode, gates at vcm +- vd/2. The bias levels are the bias's own at typical and the "
          f"mid trim code (a nominal deck with the bias netlist: vcm {op['vcm']:.3f} V, vdeg {op['vdeg']:.3f} V, "
          f"vcas {op['vcas']:.3f} V, vbp {op['vbp']:.3f} V), held by ideal sources in the mismatch decks so that only "
          "the copies draw. The same nominal deck sizes each unit to its Gm in situ, as the cell calibration does: "
          f"at the design's widths the A/B unit gave {m['nominal_gm']['AB']*1e6:.1f} uS (target {d.g_unit*1e6:g}) and "
          f"the C unit {m['nominal_gm']['C']*1e6:.1f} uS (target {d.g_sum*1e6:g}), so the widths were scaled by the "
          "shortfall. Gm is the half-circuit d(ia - ib)/d(vd) over +-"
          f"{VD_STEP*1e3:g} mV; S = (1/Gm) dGm/dVgs from a +-{VD_STEP*1e3:g} mV common-mode step; the Pelgrom "
          f"prediction is S A_VT / sqrt(gate area of the unit pair), with the kit's A_VT = {avt*1e3:.3f} mV um "
          "(nfet_01v8_lvt: the kit's only mismatch term is the threshold).", ""]
    tab = []
    n = m["samples"]
    for tag, what in (("AB", "cells A, B (today)"), ("C", "cell C (today)"), ("AB4", "A/B unit at 4x area (W, L x 2)")):
        x, uu = m[tag], u[tag]
        lo, hi = _interval(x["sigma"], n)
        tab.append([what, f"{uu.w_half:g} x {uu.l:g}", f"{uu.w_deg:g} x {uu.l_deg:g}", f"{uu.gate_area:.2f}",
                    f"{x['gm_mean']*1e6:.1f}", f"{x['i_dev']*1e6:.2f}", f"{100*x['sigma']:.2f} ({100*lo:.2f}-{100*hi:.2f})",
                    f"{x['s_vgs']:.2f}", f"{100*x['s_vgs']*avt/math.sqrt(uu.gate_area):.2f}",
                    f"{x['c_in']*1e15:.2f}"])
    L += _tbl(["unit", "half W x L (um)", "degeneration W x L (um)", "gate area per pair (um2)", "Gm (uS)",
               "I per device (uA)", f"sigma(dGm/Gm) % ({n} draws, 95 % interval)", "S (1/V)", "Pelgrom S A_VT/sqrt(A) (%)",
               "C_in per side (fF)"], tab)
    ratio = m["AB4"]["sigma"] / m["AB"]["sigma"]
    agree = []
    for tag in ("AB", "C", "AB4"):
        lo, hi = _interval(m[tag]["sigma"], n)
        pred = m[tag]["s_vgs"] * avt / math.sqrt(u[tag].gate_area)
        agree.append((tag, pred / m[tag]["sigma"], lo <= pred <= hi))
    r_lo, r_hi = ratio * _interval(1.0, n)[0] / _interval(1.0, n)[1], ratio * _interval(1.0, n)[1] / _interval(1.0, n)[0]
    L += ["",
          "Predicted over measured sigma: " + ", ".join(f"{t_} {r_:.2f}" + ("" if ok else " (outside the interval)")
                                                        for t_, r_, ok in agree)
          + f": the input devices' threshold mismatch through S accounts for "
          f"{'the unit' if all(ok for _, _, ok in agree) else 'most of the unit'}'s Gm mismatch (the degeneration "
          f"devices have {u['AB'].deg_area / u['AB'].gate_area:.0f} times the input devices' gate area). "
          f"At four times the area (W and L doubled: the same W/L and bias) the sigma fell by {ratio:.2f} "
          f"(roughly {r_lo:.2f} to {r_hi:.2f} with both estimates' spread; Pelgrom's 1/sqrt(W L): 0.5); S went from "
          f"{m['AB']['s_vgs']:.2f} to {m['AB4']['s_vgs']:.2f} /V and the Gm by "
          f"{100*(m['AB4']['gm_mean']/m['AB']['gm_mean']-1):+.0f} % (the longer device at the same gate voltage, which a "
          "calibration would trim back by width).", ""]

    # 16.3 combined
    sig = a["sig"]
    lin, full, lin_sub, rss = a["lin"], a["full"], a["lin_sub"], a["rss"]
    L += ["### 16.3 Combined, at today's units", "",
          f"Per element: a Gm of n units sigma_unit / sqrt(n) (independent per unit pair), with sigma_unit measured above "
          f"(A/B {100*m['AB']['sigma']:.2f} %, C {100*m['C']['sigma']:.2f} %); a capacitor the kit's MIM mismatch "
          f"(sw_mm_cmim = {kit_cap_mismatch():.2e} um, per unit capacitor as `biquad.mim` draws it: "
          f"{100*max(sig[idx[n_]] for n_, lab, _ in s.names if lab in ('C1', 'C2')):.3f} % at most, negligible). "
          f"3 sigma is the one-sided {100*THREE_SIGMA_Q:.3f} % quantile (numpy seed {SEED}).", ""]
    ctab = [["root-sum-square, first order", f"{rss['ripple_3s']:.2f}", f"{rss['linearity_3s']:.2f}", "-", "-"],
            [f"linearised curves, {N_LINEAR} draws", f"{lin['ripple_3s']:.2f}", f"{lin['linearity_3s']:.2f}",
             f"{np.median(lin['ripple']):.2f}", f"{np.median(lin['linearity']):.2f}"],
            [f"linearised curves, the first {N_FULL} of those draws", f"{lin_sub['ripple_3s']:.2f}",
             f"{lin_sub['linearity_3s']:.2f}", f"{np.median(lin_sub['ripple']):.2f}", f"{np.median(lin_sub['linearity']):.2f}"],
            [f"full nonlinear network, the same {N_FULL} draws", f"{full['ripple_3s']:.2f}", f"{full['linearity_3s']:.2f}",
             f"{np.median(full['ripple']):.2f}", f"{np.median(full['linearity']):.2f}"]]
    L += _tbl(["estimate", "ripple 3 sigma (dB)", "linearity 3 sigma (%)", "ripple median (dB)", "linearity median (%)"],
              ctab)
    dr = float(np.max(np.abs(lin_sub["ripple"] - full["ripple"])))
    dl = float(np.max(np.abs(lin_sub["linearity"] - full["linearity"])))
    var_lin = (100 * s.linearity_per_pct * sig) ** 2
    top = np.argsort(var_lin)[::-1][:4]
    L += ["",
          f"Per draw, the linearised curves and the full network differ by at most {dr:.2f} dB and {dl:.2f} points at "
          "today's sigma (second-order terms at several % of Gm error); the linearised Monte Carlo is the one the "
          "required area is solved on, and the full network checks it there (16.4). The linearity's variance comes "
          "mostly from " + ", ".join(f"{s.names[i][1]} of section {s.names[i][2]} ({100*var_lin[i]/var_lin.sum():.0f} %)"
                                   for i in top) + "."]
    mc = candidates().get("lean2", {}).get("mc", [])
    if mc:
        q = 1.0 - 1.0 / (len(mc) + 1)
        tl = [r["linearity_pct"] for r in mc if r.get("linearity_pct") is not None]
        tr = [r["ripple_db"] for r in mc if r.get("ripple_db") is not None]
        L += ["",
              f"Against the transistor level: section 15's {len(mc)} stress draws of lean2 (trimmed) gave linearity median "
              f"{np.median(tl):.2f} %, worst {max(tl):.2f} %, and ripple median {np.median(tr):.2f} dB, worst "
              f"{max(tr):.2f} dB; this estimate's median and its {100*q:.0f} % quantile (the expected worst of "
              f"{len(mc)}) are {np.median(lin['linearity']):.2f} % / {np.quantile(lin['linearity'], q):.2f} % and "
              f"{np.median(lin['ripple']):.2f} dB / {np.quantile(lin['ripple'], q):.2f} dB. The transistor-level "
              "draws carry, besides the unit pairs, every other device's mismatch, the typical part's own linearity and "
              "ripple (section 15) and the trim code each draw chose; the estimate here is the unit pairs' share on the "
              "ideal network."]
    L += [""]

    # 16.4 Pelgrom
    req, full_req, lin_req = a["req"], a["full_req"], a["lin_req"]
    req_mix, full_mix, mix = a["req_mix"], a["full_mix"], a["mix"]
    k = req["k"]
    L += ["### 16.4 Pelgrom: the unit area the targets need, and its cost", "",
          "With every unit's area scaled by k (sigma_unit / sqrt(k); the capacitors unchanged), the linearised Monte Carlo "
          f"meets the ripple target from k = {req['k_ripple']:.1f} and the linearity target from k = "
          f"{req['k_linearity']:.1f}: **k = {k:.1f}**. Checked on the full nonlinear network at that k ({N_FULL} draws): "
          f"ripple {full_req['ripple_3s']:.2f} dB, linearity {full_req['linearity_3s']:.2f} % at 3 sigma "
          f"(linearised on the same draws: {a['lin_req_sub']['ripple_3s']:.2f} dB, "
          f"{a['lin_req_sub']['linearity_3s']:.2f} %; on all {N_LINEAR}: {lin_req['ripple_3s']:.2f} dB, "
          f"{lin_req['linearity_3s']:.2f} %"
          + (": the difference is the quantile's sampling more than the linearisation; the "
             if abs(full_req["linearity_3s"] - a["lin_req_sub"]["linearity_3s"])
             < abs(a["lin_req_sub"]["linearity_3s"] - lin_req["linearity_3s"]) else "; the ")
          + f"ideal's {s.nominal['linearity_pct']:.2f} % is inside these). The unit sigma would be "
          f"{100*m['AB']['sigma']/math.sqrt(k):.2f} % (A/B) and {100*m['C']['sigma']/math.sqrt(k):.2f} % (C). "
          "k goes as sigma_unit^2, so the measured sigma's 95 % interval alone makes it uncertain by "
          f"{100*(_interval(1, n)[0]**2 - 1):+.0f} % to {100*(_interval(1, n)[1]**2 - 1):+.0f} %.", "",
          f"The variance is not spread evenly over the units (16.3): per um2 of today's gate, the "
          f"{'C' if mix['C'] > mix['AB'] else 'A/B'} units carry {max(mix.values())**2 / min(mix.values())**2:.1f} times "
          f"the linearity variance of the {'A/B' if mix['C'] > mix['AB'] else 'C'} units. Sized for the least "
          "total gate area instead (each kind's area factor in proportion to sqrt(its linearity variance / its area), "
          f"Lagrange on the first-order variance), the same solve gives A/B x {req_mix['factors']['AB']:.1f} and "
          f"C x {req_mix['factors']['C']:.1f}, checked on the full network: ripple {full_mix['ripple_3s']:.2f} dB, "
          f"linearity {full_mix['linearity_3s']:.2f} % at 3 sigma.", ""]
    ua, uc = u["AB"], u["C"]
    nk = a["n_kind"]
    rows_u = []
    for name_, fac in (("every unit alike", req["factors"]), ("least area", req_mix["factors"])):
        r = [name_]
        for kind, uu in (("AB", ua), ("C", uc)):
            rk = math.sqrt(fac[kind])
            r.append(f"x {fac[kind]:.1f}: {uu.w_half*rk:.2f} x {uu.l*rk:.2f} ({uu.gate_area*fac[kind]:.1f} um2)")
        area_g = sum(nk[kind] * (uu.gate_area + uu.deg_area) * fac[kind] for kind, uu in (("AB", ua), ("C", uc)))
        r.append(f"{area_g:.0f}")
        rows_u.append(r)
    today_g = sum(nk[kind] * (uu.gate_area + uu.deg_area) for kind, uu in (("AB", ua), ("C", uc)))
    L += _tbl(["sizing", f"A/B unit ({nk['AB']} in all): area factor, half W x L (um), gate area per pair",
               f"C unit ({nk['C']} in all): the same", "input + degeneration gate area in all (um2)"],
              [["today", f"{ua.w_half:g} x {ua.l:g} ({ua.gate_area:.2f} um2)", f"{uc.w_half:g} x {uc.l:g} "
                f"({uc.gate_area:.2f} um2)", f"{today_g:.0f}"]] + rows_u)
    # costs
    secs_v = sections(d)
    co, cm_ = a["cost"], a["cost_mix"]
    ctab = []
    for node in net.nodes:
        kk = int(node.split("_")[1])
        if node.startswith("vo"):
            c_int, what = None, "none (1/gL node)"
        else:
            c_int = secs_v[kk - 1].c1 if node.startswith("v1") else secs_v[kk - 1].c2
            what = f"{c_int*1e15:.0f}"
        ctab.append([node, f"{co['today'][node]*1e15:.1f}", f"{co['added'][node]*1e15:.0f}",
                     f"{cm_['added'][node]*1e15:.0f}", what])
    L += ["", "Cost 1, gate capacitance (per side, from the measured C_in per unit: every pair a node drives, with the "
          "g12 feedforward replica; gate capacitance goes with W L at the same W/L):", ""]
    L += _tbl(["node", "today (fF)", "added, every unit alike (fF)", "added, least area (fF)", "integrating C (fF)"], ctab)
    f30, f30m = co["figures"], cm_["figures"]
    avail = rows["linearity"].limit - s.nominal["linearity_pct"]
    worst_int = max((n_ for n_ in net.nodes if not n_.startswith("vo")), key=lambda n_: co["added"][n_])
    L += ["",
          f"On the integrating nodes the design draws C1 and C2 smaller by the parasitic it expects (section 5's budget: "
          f"{d.c_node_par*1e15:g} fF per node and side); the added gate capacitance, up to "
          f"{co['added'][worst_int]*1e15:.0f} fF at {worst_int} with every unit alike, is "
          f"{co['added'][worst_int]/d.c_node_par:.1f} times that budget, and what remains after the subtraction is its "
          "uncertainty (30 %, section 5). The section outputs have no capacitor to take it from: there it is all extra, "
          "a pole at gL / C. Both on the node model (30 % of the added capacitance on v1, v2; all of it on the outputs): "
          f"every unit alike: swing {100*f30['delay_swing_s']/s.nominal['delay_swing_s']:.1f} %, linearity "
          f"{f30['linearity_pct']:.2f} %, ripple {f30['ripple_db']:.2f} dB; least area: swing "
          f"{100*f30m['delay_swing_s']/s.nominal['delay_swing_s']:.1f} %, linearity {f30m['linearity_pct']:.2f} %, ripple "
          f"{f30m['ripple_db']:.2f} dB (ideal {s.nominal['linearity_pct']:.2f} %; the limit leaves {avail:.2f} points "
          "over the ideal, section 3). The pairs' own parasitic poles fall with L^2 at the same W/L: "
          f"L x {math.sqrt(k):.2f} (every unit alike) divides the input devices' fT by about {k:.0f}.", ""]
    ar = hand_area(d)
    limit = rows["area"].limit
    g_all = float(rows_u[0][-1])
    g_mix = float(rows_u[1][-1])
    L += [f"Cost 2, area: {today_g:.0f} um2 of input and degeneration gate today; {g_all:.0f} um2 "
          f"({g_all*1e-6:.4f} mm2) with every unit alike, {g_mix:.0f} um2 ({g_mix*1e-6:.4f} mm2) at least area: gate "
          "alone (drawn with diffusion, spacing and common-centroid dummies, several times that), against the "
          f"{limit:g} mm2 limit and section 12's {ar['total_mm2']:.3f} mm2 for the whole block.", ""]
    # loads
    ld = m["load"]
    wl, ll, nf = m["load_finger"]
    sv1 = secs_v[0]
    i_side = nf * ld["i"]
    sig_off_i = math.sqrt(2.0 * nf) * ld["sigma_i"] * ld["i"]  # differential offset current (p - n)
    v_os = sig_off_i / sv1.g12  # V2's differential offset (g12 closes the DC loop)
    k3 = (pr or {}).get("k3")
    g_out = nf * ld["gds"]
    sig_gout = math.sqrt(nf / 2.0) * ld["sigma_gds"] * ld["gds"]  # differential-mode conductance (gp + gn)/2
    rel_gq = sig_gout / sv1.gq
    L += ["Loads (cell A of section 1, its static PMOS loads; the same deck, one copy per finger as drawn: "
          f"{nf} fingers of {wl:g} x {ll:g} um, gate at vbp, drain at the common mode): sigma(dI/I) = "
          f"{100*ld['sigma_i']:.2f} % and sigma(dgds/gds) = {100*ld['sigma_gds']:.2f} % per finger "
          f"({ld['i']*1e6:.2f} uA, gds {ld['gds']*1e9:.0f} nS). Two effects:", "",
          f"- Offset: the sides' load currents ({i_side*1e6:.1f} uA each) differ by {sig_off_i*1e9:.0f} nA (1 sigma); "
          f"the integrator loop absorbs it at V2 (g12 V2 = the offset current): {v_os*1e3:.2f} mV, "
          f"{3*v_os*1e3:.1f} mV at 3 sigma, on the g12 pair's input."
          + (f" Its Gm moves by 12 k3 vos^2 (k3 = {k3:.3g} /V^2 of section 8) = {100*12*k3*(3*v_os)**2:.4f} % at 3 sigma: "
             "negligible against the unit pairs' mismatch." if k3 else ""),
          f"- Gm error through the output conductance: the static loads' {g_out*1e9:.0f} nS per side varies as "
          f"{sig_gout*1e9:.1f} nS (1 sigma, differential mode), {100*rel_gq:.3f} % of gq: "
          f"{3*100*rel_gq*s.ripple_per_pct[i_gq[0]]:.4f} dB of ripple at 3 sigma. The steered loads and cells B and C "
          "are of the same kind; the loads are not what sets the mismatch figures.", "",
          "In short: the measured unit pair (sigma " f"{100*m['AB']['sigma']:.2f} % of Gm) gives "
          f"{lin['linearity_3s']:.1f} % linearity and {lin['ripple_3s']:.2f} dB ripple at 3 sigma on the ideal network; "
          f"the targets need {k:.0f} times its area on every unit, or A/B x {req_mix['factors']['AB']:.0f} and C x "
          f"{req_mix['factors']['C']:.0f}. "
          + ("Either way the gate capacitance this adds does not fit the parasitic budget: its uncertainty on the "
             "integrating nodes and the pole it puts on the section outputs take the linearity to "
             f"{min(f30['linearity_pct'], f30m['linearity_pct']):.2f} % or more on the node model, before mismatch "
             "and the trim. The Gm ratios of the all-pass condition (gi gy / gx = 2 gq) need another means as well: a trim of "
             "that ratio, or a larger g_unit (capacitance and current, section 14)."
             if min(f30["linearity_pct"], f30m["linearity_pct"]) > rows["linearity"].limit else
             "The gate capacitance it adds stays within the linearity limit on the node model "
             f"({min(f30['linearity_pct'], f30m['linearity_pct']):.2f} % at the better sizing)."), ""]
    return L


def _tbl(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]
