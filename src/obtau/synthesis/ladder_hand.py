"""Block 3's hand analysis, written out as docs/block3_hand_analysis.md.

Every number in the document is computed here: from the equiripple synthesis (`egd`, `zeros`), the
scaled ladder (`ladder`, the node model of `gmc`), specification/block3.toml, and block 1's reference
transconductor (`obtau.analysis.hand.pair`: a small ngspice deck on the kit, the same pseudo-
differential degenerated pair the ladder will be built of) with block 1's design constants
(`obtau.design.FilterDesign`: noise factor, CMFB share, bias current, MIM density).
`python -m obtau.synthesis.ladder_hand --out docs/block3_hand_analysis.md` (`make block3`).
"""

from __future__ import annotations

import argparse
import math
from pathlib import Path

import numpy as np

from .. import measure
from ..benches import ladder as bench
from . import egd, ladder, zeros
from .gmc import IN, Network, injection_gains, response
from ..textout import emit

K_B = 1.380649e-23
T_K = 300.0
RIPPLES = (0.01, 0.02, 0.03, 0.05, 0.1)  # the candidates of section 1
G_UNITS = (65e-6, 70e-6, 75e-6, 80e-6)  # the current/noise trade of section 5
G_SUMS = (60e-6, 80e-6, 120e-6)
CURRENT_SHARE = 0.91  # fill the current limit to about this share (block 1's estimate stands at 91 %)
NOISE_POWER_SPARE = 0.15  # least share of noise power the noise limit must leave above the thermal estimate
# block 1's estimating factors for the area (obtau.analysis.hand.area)
MIM_ARRAY = 1.6  # unit capacitors, spacing, a ring of dummies
CELL_MM2 = 60e-6 * 50e-6 * 1e6  # a transconductor cell with its CMFB and guard ring
BIAS_MM2 = 120e-6 * 80e-6 * 1e6
ROUTING = 1.4


def _tbl(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def spec() -> dict:
    return bench.spec()


def reference_pair() -> tuple[dict, float, object]:
    """Block 1's reference pair (ngspice) and noise factor, and block 1's design constants."""
    from ..analysis import hand
    from ..design import FilterDesign

    d = FilterDesign()
    pr = hand.pair(d)
    return pr, d.noise_factor(pr["n"], pr["gm_per_itot"]), d


def build(r: float | None = None, k: int | None = None, design: ladder.LadderDesign = ladder.LadderDesign()) -> ladder.Ladder:
    t = spec()["target"]
    e = egd.synthesize(int(t["order"]), float(t["ripple"] if r is None else r))
    return ladder.build(e, zeros.flatten(e, int(t["numerator"] if k is None else k)), float(t["band_hi_hz"]), design)


def _out_last(net: Network, out: str) -> Network:
    return Network(net.gms, net.caps, [n for n in net.nodes if n != out] + [out])


NOISE_POINTS = 600  # log-spaced; the integral moves by < 0.1 % against 4000 points


def noise(lad: ladder.Ladder, factor: float, out: str = ladder.LP) -> dict:
    """Thermal output noise: every pair injects 8 k T Gm F of differential current into its output
    node (block 1's model); the node model carries each to `out`."""
    s = spec()["signal"]
    net = _out_last(lad.net, out)
    f = np.geomspace(s["noise_lo_hz"], s["noise_hi_hz"], NOISE_POINTS)
    z = injection_gains(net, f)
    per = []
    for i, node in enumerate(net.nodes):
        gsum = sum(g.g for g in net.gms if g.out == node)
        per.append((node, float(np.trapezoid(np.abs(z[:, i]) ** 2 * 8 * K_B * T_K * factor * gsum, f))))
    ktc = math.sqrt(sum(2 * K_B * T_K / c.c for c in net.caps))
    return {"total_v": math.sqrt(sum(v for _, v in per)), "per_node": per, "ktc_v": ktc}


def current(lad: ladder.Ladder, pr: dict, d) -> dict:
    """Block 1's model: pair current Gm/(Gm/Itot) of the simulated pair, a CMFB of cmfb_share per cell,
    and, as block 1 puts on its g12 input, a common-mode feedforward replica on every pair that feeds
    a node back from the next one (the b pairs: each adjacent node pair is a positive common-mode loop
    of two inverting stages).  The all-pass summer is a test output (section 1): listed apart."""
    cells = []
    for name, gms in lad.net.cells().items():
        pairs = sum(g.g for g in gms) / pr["gm_per_itot"]
        cmff = sum(g.g for g in gms if g.name.startswith("b")) / pr["gm_per_itot"]
        cells.append((name, len(gms), pairs, pairs * d.cmfb_share + cmff))
    active = sum(p + c for n, _, p, c in cells if n != "SA") + d.bias_current
    test = sum(p + c for n, _, p, c in cells if n == "SA")
    return {"cells": cells, "active_a": active, "test_summer_a": test, "bias_a": d.bias_current}


HD3_TONES = (0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.3e6)  # tones whose third harmonic stays in band


def hd3(lad: ladder.Ladder, pr: dict) -> dict:
    """Block 1's weak-nonlinearity model: each pair's third-harmonic current -Gm k3 V^3 (a phasor of
    its input) injected at its output node and carried to the lowpass output at 3 f."""
    s = spec()["signal"]
    net = _out_last(lad.net, ladder.LP)
    vp = s["amplitude_vppd"] / 2.0
    idx = {n: i for i, n in enumerate(net.nodes)}
    tones = np.array(sorted(set(HD3_TONES) | {s["hd3_tone_hz"]}))
    vs = response(net, tones) * vp
    z3 = injection_gains(net, 3 * tones)
    out = {}
    for f1, v, z in zip(tones, vs, z3):
        v3 = 0.0j
        for g in net.gms:
            if g.out == ladder.AP:  # the test summer does not reach the lowpass output
                continue
            vin = g.sign * (vp if g.inp == IN else v[idx[g.inp]])
            v3 += z[idx[g.out]] * (-g.g * pr["k3"] * vin**3)
        out[float(f1)] = 20 * math.log10(abs(v3) / abs(v[idx[ladder.LP]]))
    worst = max(out, key=out.get)
    return {"dbc": out[float(s["hd3_tone_hz"])], "worst_dbc": out[worst], "worst_hz": worst, "per_tone": out}


def area(lad: ladder.Ladder, d) -> dict:
    c_total = sum(2 * c.c for c in lad.net.caps)
    mim = c_total / d.mim_density * 1e-6
    cells = len(lad.net.cells())
    total = (mim * MIM_ARRAY + cells * CELL_MM2 + BIAS_MM2) * ROUTING
    return {"c_total_f": c_total, "mim_mm2": mim, "cells": cells, "total_mm2": total}


def swings(lad: ladder.Ladder) -> dict:
    t = spec()["target"]
    fb = np.linspace(0.0, t["band_hi_hz"], 2001)
    fw = np.linspace(0.0, ladder.SCALE_SPAN * t["band_hi_hz"], 6001)
    vb, vw = np.abs(response(lad.net, fb)).max(axis=0), np.abs(response(lad.net, fw)).max(axis=0)
    return {n: (float(a), float(b)) for n, a, b in zip(lad.net.nodes, vb, vw)}


def ripple_study(factor: float) -> list[dict]:
    """Section 1: the candidates for r, at the design's transconductance."""
    t = spec()["target"]
    out = []
    for r in RIPPLES:
        e = egd.synthesize(int(t["order"]), r)
        droop = [zeros.figures(e, zeros.flatten(e, k))["min_band_db"] for k in range(0, int(t["order"]) - 1, 2)]
        lad = ladder.build(e, zeros.flatten(e, int(t["numerator"])), float(t["band_hi_hz"]))
        out.append({"r": r, "wc": e.wc, "delay_ap_ns": 1e9 / lad.omega, "droop": droop,
                    "spread": float(e.caps.max() / e.caps.min()), "c_pf": float(sum(c.c for c in lad.net.caps) * 2e12),
                    "noise_uv": noise(lad, factor)["total_v"] * 1e6})
    return out


def trade(pr: dict, factor: float, d) -> list[dict]:
    """Section 5: noise against active current over the unit and summer transconductance."""
    out = []
    base = build()
    for gu in G_UNITS:
        for gs in G_SUMS:
            lad = ladder.build(base.e, base.num, base.f_edge, ladder.LadderDesign(gu, gs))
            out.append({"g_unit": gu, "g_sum": gs, "noise_v": noise(lad, factor)["total_v"],
                        "current_a": current(lad, pr, d)["active_a"]})
    return out


def figures(pr: dict | None = None) -> dict:
    """Everything the document quotes (tests hold these)."""
    if pr is None:
        pr, factor, d = reference_pair()
    else:
        from ..design import FilterDesign

        d = FilterDesign()
        factor = d.noise_factor(pr["n"], pr["gm_per_itot"])
    lad = build()
    f = np.linspace(0.0, spec()["target"]["band_hi_hz"], 4001)
    return {
        "pair": pr, "factor": factor, "design": d, "ladder": lad,
        "noise_lp": noise(lad, factor, ladder.LP), "noise_ap": noise(lad, factor, ladder.AP),
        "current": current(lad, pr, d), "hd3": hd3(lad, pr), "area": area(lad, d), "swings": swings(lad),
        "lp": measure.summary(f, lad.lowpass(f), 0.0, f[-1]), "ap": measure.summary(f, lad.allpass(f), 0.0, f[-1]),
        "tau": lad.delay_s(f),
    }


def consistency(fig: dict, rows: dict) -> list[str]:
    """The limits in force against what the hand analysis and the ideal ladder already use: a limit the
    ideal (or the estimate) does not meet with its stated spare is named here."""
    t = spec()["target"]
    bad = []
    ideal_ripple = 100.0 * (fig["tau"].max() - fig["tau"].min()) / fig["tau"].max()
    if ideal_ripple >= rows["delay_ripple"].limit:
        bad.append(f"delay_ripple: the ideal ladder's {ideal_ripple:.2f} % is not inside {rows['delay_ripple'].limit:g} %")
    if fig["lp"]["ripple_db"] >= rows["flatness"].limit:
        bad.append(f"flatness: the ideal N/D's {fig['lp']['ripple_db']:.2f} dB is not inside {rows['flatness'].limit:g} dB")
    noise_uv = fig["noise_lp"]["total_v"] * 1e6
    if (rows["noise"].limit / noise_uv) ** 2 - 1.0 < NOISE_POWER_SPARE - 1e-9:
        bad.append(f"noise: {noise_uv:.0f} uVrms estimated leaves less than {100 * NOISE_POWER_SPARE:g} % of noise power "
                   f"under {rows['noise'].limit:g} uVrms")
    if fig["current"]["active_a"] * 1e6 > rows["active_current"].limit:
        bad.append("active_current: the estimate exceeds the limit")
    if fig["hd3"]["worst_dbc"] > rows["hd3"].limit:
        bad.append("hd3: the estimate exceeds the limit")
    if fig["area"]["total_mm2"] > rows["area"].limit:
        bad.append("area: the estimate exceeds the limit")
    if float(t["band_hi_hz"]) / 1e6 < rows["band_edge"].limit:
        bad.append("band_edge: the ladder is scaled below the band")
    return bad


def render(pr: dict | None = None, fig: dict | None = None) -> str:
    fig = fig or figures(pr)
    s3 = spec()
    t, rows = s3["target"], s3["rows"]
    lad, pr, d = fig["ladder"], fig["pair"], fig["design"]
    e = lad.e
    n = e.order
    study = ripple_study(fig["factor"])
    chosen = next(x for x in study if x["r"] == t["ripple"])
    tau = fig["tau"]
    lines = [
        "# obtau block 3 hand analysis: the sixth-order equiripple Gm-C ladder",
        "",
        "Generated by `make block3` (`python -m obtau.synthesis.ladder_hand`) from",
        "`src/obtau/synthesis/ladder_hand.py`; every number below is computed there (the equiripple",
        "synthesis, the scaled ladder's node model, specification/block3.toml, and block 1's reference",
        "transconductor simulated by ngspice on the kit). Do not edit by hand. The synthesis itself and its",
        "check against Sahu (2021) are in docs/block3_synthesis.md.",
        "",
        "## 1. The ripple, the zeros and the output the client uses",
        "",
        f"Order N = {n} (the brief). The band edge w_c, where the all-pass delay last falls through (1 - r)",
        f"times its peak, is put at {t['band_hi_hz'] / 1e6:g} MHz. Candidates for the delay ripple r, each with",
        f"the fourth-order numerator on the lowpass output, at the design's transconductance (section 5):",
        "",
    ]
    lines += _tbl(["r", "w_c (rad/s, peak 1 s)", "all-pass delay peak (ns)", "lowpass droop K = 0 / 2 / 4 (dB)",
                   "C_max/C_min", "capacitance, both sides (pF)", "lowpass noise (uVrms)"],
                  [[f"{x['r']:g}", f"{x['wc']:.3f}", f"{x['delay_ap_ns']:.1f}", " / ".join(f"{v:.2f}" for v in x["droop"]),
                    f"{x['spread']:.2f}", f"{x['c_pf']:.1f}", f"{x['noise_uv']:.0f}"] for x in study])
    r01 = study[0]
    lines += [
        "",
        f"Chosen: **r = {t['ripple']:g}** (specification/block3.toml, `[target]`). Its delay varies by {100 * t['ripple']:g} % over",
        f"the band, which leaves {rows['delay_ripple'].limit - 100 * t['ripple']:g} percentage point(s) of the {rows['delay_ripple'].limit:g} % delay-ripple limit for the circuit; with the",
        f"fourth-order numerator the lowpass output droops {-chosen['droop'][-1]:.2f} dB at the band edge, inside the",
        f"{rows['flatness'].limit:g} dB flatness limit with {rows['flatness'].limit + chosen['droop'][-1]:.2f} dB to spare. A smaller r flattens both",
        f"but costs delay ({r01['delay_ap_ns']:.1f} ns at r = {r01['r']:g} against {chosen['delay_ap_ns']:.1f} ns) and a wider capacitor",
        f"spread ({r01['spread']:.2f} against {chosen['spread']:.2f}); the noise hardly depends on r (within "
        f"{max(x['noise_uv'] for x in study) - min(x['noise_uv'] for x in study):.1f} uVrms over the table).",
        "A larger r leaves the flatness limit too little margin and the delay-ripple limit none.",
        "",
        f"**Numerator: K = {t['numerator']}**, the highest even order N - 2 allows. Without zeros the lowpass droops",
        f"{-chosen['droop'][0]:.1f} dB at the band edge, with a second-order numerator {-chosen['droop'][1]:.1f} dB: only K = 4 is",
        "usable. The criterion (docs/block3_synthesis.md section 4) keeps the magnitude at or below 0 dB",
        "everywhere and the zeros out of the band.",
        "",
        "**The client uses the lowpass output with zeros.** Its group delay is exactly half the all-pass one",
        f"(same equiripple shape, {tau.max() / 2e-9:.1f} ns peak); it rejects out of band "
        f"({20 * np.log10(abs(lad.lowpass(np.array([2 * lad.f_edge]))[0])):.1f} dB at twice the band edge,"
        f" {20 * np.log10(abs(lad.lowpass(np.array([3 * lad.f_edge]))[0])):.1f} dB at three times), where the all-pass passes",
        f"everything at 0 dB; and it is quieter: {fig['noise_lp']['total_v'] * 1e6:.0f} uVrms against {fig['noise_ap']['total_v'] * 1e6:.0f} uVrms at the",
        "all-pass output, which carries V_1's noise twice over and its own summer's. The all-pass output",
        f"(2 V_1 - Vi, {tau.max() * 1e9:.1f} ns peak delay, magnitude flat to {fig['ap']['ripple_db']:.0e} dB ideally) is kept as a test",
        "output: the ideal bench and a production delay test read it because its magnitude is 1. Its summer",
        "has an enable of its own and is off in normal operation, so its current is listed apart (section 5).",
        "",
        "## 2. Element values (per side; gm is the half-circuit gm of a pair)",
        "",
        f"Frequency scaling Omega = 2 pi x {t['band_hi_hz'] / 1e6:g} MHz / w_c = {lad.omega:.4g} rad/s per normalised rad/s;",
        f"g_unit = {lad.design.g_unit * 1e6:g} uS, so C_k = c_k g_unit/Omega. Node scaling alpha_k (section 3): a",
        "transconductor from node j into node k is g_unit alpha_k/alpha_j.",
        "",
    ]
    caps = lad.caps_f()
    rows_t = []
    for k in range(1, n + 1):
        x = ladder.node_name(k)
        ins = [g for g in lad.net.gms if g.out == x]
        rows_t.append([str(k), f"{e.caps[k - 1]:.5f}", f"{caps[k - 1] * 1e12:.3f}", f"{lad.alpha[k - 1]:.4f}",
                       ", ".join(f"{g.name} {'-' if g.sign < 0 else '+'}{g.g * 1e6:.1f}" for g in ins)])
    lines += _tbl(["node", "c_k (normalised)", "C_k (pF)", "alpha_k", "transconductors into the node (uS)"], rows_t)
    summ = [[g.out, g.name, g.inp, f"{'-' if g.sign < 0 else '+'}{g.g * 1e6:.1f}"]
            for g in lad.net.gms if g.out in (ladder.AP, ladder.LP)]
    lines += ["", f"Summers (load gL = {lad.design.g_sum * 1e6:g} uS, a pair fed back from its own output):", ""]
    lines += _tbl(["output", "pair", "from", "gm (uS)"], summ)
    lines += [
        "",
        f"The lowpass taps beta = {', '.join(f'{b:.4f}' for b in lad.beta)} on nodes "
        f"{', '.join(str(n - 2 * j) for j in range(len(lad.beta)))} make N(s) = "
        + " + ".join(f"({c:.6g}) s^{2 * j}" for j, c in enumerate(lad.num)) + " (normalised s).",
        f"Capacitor spread {caps.max() / caps.min():.2f}; the smallest, {caps.min() * 1e15:.0f} fF, sits on node 1, where",
        "block 1's 40 fF parasitic budget per node is the largest share: the transistor level absorbs the",
        "node's parasitics into it (the ladder has no node without an integrating capacitor).",
        "",
        "## 3. Node swings",
        "",
        "Every integrating node is scaled so that its largest |V/Vin| from DC to 3 w_c is 1 (as block 1 scales",
        "its lowpass nodes): no pair sees more than the input's 200 mVppd.",
        "",
    ]
    sw = fig["swings"]
    lines += _tbl(["node"] + list(sw), [["max abs(V/Vin), DC to 10 MHz"] + [f"{a:.3f}" for a, _ in sw.values()],
                                        ["max abs(V/Vin), DC to 30 MHz"] + [f"{b:.3f}" for _, b in sw.values()]])
    nz = fig["noise_lp"]
    cur = fig["current"]
    dr = 20 * math.log10(spec()["signal"]["amplitude_vppd"] / (2 * math.sqrt(2)) / nz["total_v"])
    lines += [
        "",
        "## 4. Noise (lowpass output)",
        "",
        f"Block 1's model: every pair with its share of the load injects 8 k T Gm F of differential current",
        f"noise into its output node, F = {fig['factor']:.2f} (block 1's reference pair, N = {pr['n']:.2f}); the node model",
        f"carries each to the lowpass output, integrated from {spec()['signal']['noise_lo_hz']:g} Hz to "
        f"{spec()['signal']['noise_hi_hz'] / 1e6:g} MHz:",
        "",
    ]
    lines += _tbl(["node"] + [p for p, _ in nz["per_node"]], [["uVrms"] + [f"{math.sqrt(v) * 1e6:.1f}" for _, v in nz["per_node"]]])
    lines += [
        "",
        f"Total thermal output noise: **{nz['total_v'] * 1e6:.0f} uVrms** (kT/C over the integrating capacitors "
        f"{nz['ktc_v'] * 1e6:.0f} uVrms); dynamic range at 200 mVppd {dr:.1f} dB. The ladder's six nodes all reach the",
        "output with a gain near 1 (a lossless ladder stores the signal in every node), so each adds about",
        "the same: unlike a cascade, no node can be made quiet by scaling alone.",
        "",
        "## 5. Current, and the noise it buys",
        "",
        f"Pair current = Gm / {pr['gm_per_itot']:.2f} /V (block 1's simulated reference pair); CMFB {100 * d.cmfb_share:g} % of each cell;",
        "a common-mode feedforward replica on every b pair (the pair that feeds node k back from node k+1:",
        "each adjacent node pair is a loop of two inverting common-mode stages, block 1's A-B loop five",
        f"times over); bias core, replica, start-up and enable {d.bias_current * 1e6:g} uA (block 1's).",
        "",
    ]
    lines += _tbl(["cell", "pairs", "pairs (uA)", "CMFB, CMFF (uA)"],
                  [[c, str(k), f"{p * 1e6:.1f}", f"{o * 1e6:.1f}"] for c, k, p, o in cur["cells"]])
    lim_i = rows["active_current"].limit
    lines += [
        "",
        f"Active total (the all-pass test summer SA off): **{cur['active_a'] * 1e6:.0f} uA** against {lim_i:g} uA "
        f"({100 * cur['active_a'] * 1e6 / lim_i:.0f} %); SA adds {cur['test_summer_a'] * 1e6:.0f} uA when the test output is on.",
        "",
        "Noise against current (noise power falls as 1/capacitance, current rises with it; the summer load gL",
        "matters less because the six ladder nodes dominate):",
        "",
    ]
    tr = trade(pr, fig["factor"], d)
    lines += _tbl(["g_unit (uS)", "gL (uS)", "noise (uVrms)", "active current (uA)"],
                  [[f"{x['g_unit'] * 1e6:g}", f"{x['g_sum'] * 1e6:g}", f"{x['noise_v'] * 1e6:.0f}", f"{x['current_a'] * 1e6:.0f}"]
                   for x in tr])
    est = nz["total_v"] * 1e6
    lim_n = rows["noise"]
    lines += [
        "",
        f"Chosen g_unit = {lad.design.g_unit * 1e6:g} uS, gL = {lad.design.g_sum * 1e6:g} uS: the lowest noise that keeps the current",
        f"near {100 * CURRENT_SHARE:.0f} % of its limit. The brief's {lim_n.brief:g} uVrms would need about "
        f"{(est / lim_n.brief) ** 2:.1f}x the capacitance and pair",
        f"current (about {((cur['active_a'] - d.bias_current) * (est / lim_n.brief) ** 2 + d.bias_current) * 1e6:.0f} uA). As in block 1, the current is kept and the noise",
        f"relaxed: the limit in force, {lim_n.limit:g} uVrms, leaves {100 * ((lim_n.limit / est) ** 2 - 1):.0f} % of noise power above this",
        "thermal estimate for flicker, CMFB and bias noise.",
        "",
        "## 6. Distortion at 200 mVppd",
        "",
    ]
    h = fig["hd3"]
    lines += [
        f"Block 1's weak-nonlinearity model with its reference pair (k3 from HD3 = {pr['hd3_dbc']:.1f} dBc at "
        f"{pr['vp'] * 1e3:.0f} mV peak): every pair's third-harmonic current carried to the lowpass output at 3 f.",
        f"HD3 at {spec()['signal']['hd3_tone_hz'] / 1e6:g} MHz: {h['dbc']:.1f} dBc; worst over the tones whose third "
        f"harmonic is in band: {h['worst_dbc']:.1f} dBc at {h['worst_hz'] / 1e6:g} MHz (limit {rows['hd3'].limit:g} dBc).",
        "",
        "## 7. Area",
        "",
    ]
    a = fig["area"]
    lines += [
        f"Integrating capacitance {a['c_total_f'] * 1e12:.1f} pF in all (both sides) at {d.mim_density * 1e15:g} fF/um2 is "
        f"{a['mim_mm2']:.4f} mm2 of MIM, x{MIM_ARRAY:g} as unit arrays with dummies; {a['cells']} transconductor cells",
        f"(six ladder nodes and two summers) at {CELL_MM2 * 1e6:.0f} um2 each; bias and trim {BIAS_MM2:.4f} mm2; with "
        f"{100 * (ROUTING - 1):.0f} % for routing and shields (block 1's factors): about **{a['total_mm2']:.3f} mm2** against "
        f"{rows['area'].limit:g} mm2.",
        "",
        "## 8. Left to the transistor level",
        "",
        "PSRR, enable time and off current use block 1's cells, bias and enable scheme unchanged, and are",
        "held to block 1's brief; they are estimated and measured at the next milestone on the redesigned",
        "cells. So are the common-mode loops of section 5 (five adjacent-node loops instead of block 1's two)",
        "and the parasitics of node 1.",
        "",
        "## 9. Limits in force (specification/block3.toml)",
        "",
    ]
    sym = {"max": "<=", "min": ">=", "nominal": "="}
    lines += _tbl(["row", "unit", "brief", "in force", "why"],
                  [[r.id, r.unit, f"{sym[r.kind]} {r.brief:g}", f"{sym[r.kind]} {r.limit:g}", r.reason] for r in rows.values()])
    lines.append("")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m obtau.synthesis.ladder_hand")
    p.add_argument("--out", type=Path, default=None)
    a = p.parse_args(argv)
    emit(render(), a.out)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
