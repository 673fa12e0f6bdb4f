"""Hand analysis and sizing, written out as docs/hand_analysis.md.

Every number in the document is computed here, from the synthesis, the node
model (obtau.synthesis.gmc), the kit's corner files and small ngspice device
decks.  The prose states the choices; the code states the arithmetic.
"""

from __future__ import annotations

import math
from dataclasses import replace

import numpy as np


from .. import measure, specification
from ..design import FilterDesign, filter_network, sections, synthesis
from ..synthesis.gmc import Parasitics, injection_gains, network, response
from ..cells.bias import BiasParams
from . import devices, spread

K_B = 1.380649e-23
PSRR_MISMATCH = 0.02  # 3-sigma relative mismatch of the two sides' load conductance (assumed, checked by MC)
PSRR_CMFB = 0.1  # common-mode suppression the CMFB loop must give at 1 MHz (a requirement on the CMFB)


def headroom(d: FilterDesign) -> dict:
    """Stack at vdd_min: the pseudo-differential pair has no tail, so the common mode is vcm; the
    largest per-side swing rides on it and what is left is the PMOS load's |Vds|, which its
    saturation voltage 2/(gm/Id)_p must fit."""
    c = specification.conditions()
    s = specification.load()["signal"]
    swing = max(d.v1_peak, d.v2_peak, 1.0) * s["amplitude_vppd"] / 4.0  # per side, peak
    vds_p = c["vdd_min"] - d.vcm - swing
    return {"vcm": d.vcm, "swing": swing, "vds_p": vds_p, "gm_id_load_min": 2.0 / vds_p}


def ideal_budget(d: FilterDesign) -> dict:
    t = specification.target()
    f = np.linspace(0.0, t["band_hi_hz"], 4001)
    h = synthesis().H(1j * f / t["f_norm_hz"])
    return measure.summary(f, h, t["band_lo_hz"], t["band_hi_hz"])


def _figs(net, par: Parasitics, ideal: dict) -> dict:
    t = specification.target()
    f = np.linspace(0.0, t["band_hi_hz"], 801)
    m = measure.summary(f, response(net, f, par)[:, -1], t["band_lo_hz"], t["band_hi_hz"])
    m["swing_pct"] = 100.0 * m["delay_swing_s"] / ideal["delay_swing_s"]
    return m


def noise(d: FilterDesign, pr: dict | None = None, temp_k: float = 300.0) -> dict:
    """Thermal output noise: every pair with its share of the load injects
    8 k T Gm x noise_factor of differential current into its output node."""
    s = specification.load()["signal"]
    pr = pr or pair(d)
    fac = d.noise_factor(pr["n"], pr["gm_per_itot"])
    net = filter_network(d)
    f = np.geomspace(s["noise_lo_hz"], s["noise_hi_hz"], 3000)
    z = injection_gains(net, f)
    per_node = []
    for i, node in enumerate(net.nodes):
        gsum = sum(g.g for g in net.gms if g.out == node)
        si = 8.0 * K_B * temp_k * fac * gsum
        per_node.append((node, float(np.trapezoid(np.abs(z[:, i]) ** 2 * si, f))))
    total = math.sqrt(sum(v for _, v in per_node))
    ktc = math.sqrt(sum(2 * K_B * temp_k / c.c for c in net.caps))
    return {"total_v": total, "per_node": per_node, "ktc_v": ktc, "factor": fac}


def pair(d: FilterDesign) -> dict:
    """The reference pair of the design point.  With the constant-gm bias: the pseudo-differential pair
    simulated at vcm (drains held).  With the Gm-setting loop: the unit pair as the bias runs it (the
    loop sets its vcm; ngspice at typical, the mid code), its distortion simulated at that vcm."""
    s = specification.load()["signal"]
    if d.bias != "gmloop":
        return devices.pseudo_pair(d.l_pair, d.w_pair, d.w_deg, d.l_deg, d.vcm, s["amplitude_vppd"] / 2.0)
    from ..benches import ngspice
    from ..cells import calibrate, top

    i_guess = 6.5e-6
    for k in range(2):  # the bias's loads and cascodes are sized for the unit current: once more with it
        u = calibrate.unit_pair(top.bias_params(d, i_guess), ngspice.BUILD / "devices" / f"unit{k}", d.vcm)
        i_guess = u["i_dev"]
    pr = devices.pseudo_pair(d.l_pair, d.w_pair, d.w_deg * d.deg_scale, d.l_deg, round(u["vcm"], 4),
                             s["amplitude_vppd"] / 2.0)
    # Gm and current as the loop sets them (the fixed-vcm pair bench agrees to its drain-level difference)
    return {**pr, "gm": u["gm"], "i_dev": u["i_dev"], "gm_per_itot": u["gm"] / (2 * u["i_dev"]), "vcm": u["vcm"],
            "i_bias": u["i_bias"], "vds": u["vds"]}


def current(d: FilterDesign, pr: dict | None = None) -> dict:
    """Pair current = Gm / (Gm per total current) of the simulated pair."""
    pr = pr or pair(d)
    per_tail = pr["gm_per_itot"]
    net = filter_network(d)
    cells = []
    for name, gms in net.cells().items():
        pairs = sum(g.g / per_tail for g in gms)
        # common-mode feedforward replica of the g12 input (cells A): the g12 pair's current again
        cmff = sum(g.g / per_tail for g in gms if g.name.startswith("f"))
        # cells B: a fixed sink of b_sink x the side current on each side
        sink = d.b_sink * pairs if name.startswith("B") else 0.0
        cells.append((name, len(gms), pairs, pairs * d.cmfb_overhead + cmff + sink))
    total = sum(p + c for _, _, p, c in cells) + d.bias_current
    return {"cells": cells, "total_a": total, "per_tail": per_tail}


def cm_loops(d: FilterDesign, pr: dict | None = None) -> dict:
    """Common-mode loop gain of each section's integrator loop.

    Pseudo-differential pairs pass common mode: a CM step dv at a pair's input moves its output
    side current by Gm dv.  Each cell's CMFB answers with G = A_cmfb x gm_ctrl, the amplifier's
    gain times the transconductance of the steered share of the loads.  The A -> B -> A loop has
    two such inverting stages, so it is positive feedback with T = (g12/G_A)(g21/G_B); it must
    stay well below 1 or the common mode latches."""
    pr = pr or pair(d)
    net = filter_network(d)
    g_cm = {}
    for name, gms in net.cells().items():
        sgm = sum(g.g for g in gms)
        i_side = sgm / pr["gm_per_itot"] / 2.0
        g_cm[name] = (sgm, d.cmfb_gain * d.gm_id_ctrl * (1 - d.static_share) * i_side)
    loops, loops_ff = {}, {}
    for k, sv in enumerate(sections(d), 1):
        (sa, ga), (sb, gb) = g_cm[f"A{k}"], g_cm[f"B{k}"]
        # the loop runs B -> A only through A's g12 input
        loops[k] = (sv.g12 / ga) * (sb / gb)
        loops_ff[k] = loops[k] * d.cmff_residual
    return {"cells": g_cm, "loops": loops, "loops_ff": loops_ff}


HD3_TONES = (0.5e6, 1.0e6, 1.5e6, 2.0e6, 2.5e6, 3.3e6)  # every tone whose third harmonic stays in band


def hd3(d: FilterDesign, pr: dict | None = None) -> dict:
    """Each pair's third-harmonic current is -Gm k3 V^3 (a phasor of its input V), with k3 =
    HD3/vp^2 of the simulated degenerated pair; it is injected at the pair's output node and
    carried to the output at 3 f.  `dbc` adds the phasors (weak nonlinearity) at the spec tone,
    `worst_dbc` is the worst over in-band tones, `bound_dbc` adds magnitudes at the spec tone."""
    s = specification.load()["signal"]
    pr = pr or pair(d)
    net = filter_network(d)
    vp_in = s["amplitude_vppd"] / 2.0
    idx = {n: i for i, n in enumerate(net.nodes)}
    tones = np.array(sorted(set(HD3_TONES) | {s["hd3_tone_hz"]}))
    vs = response(net, tones) * vp_in
    z3s = injection_gains(net, 3 * tones)
    out = {}
    worst_pair = 0.0
    for f1, v, z3 in zip(tones, vs, z3s):
        v3, v3_bound = 0.0j, 0.0
        for g in net.gms:
            vin = g.sign * (vp_in if g.inp == "in" else v[idx[g.inp]])
            worst_pair = max(worst_pair, abs(vin))
            i3 = -g.g * pr["k3"] * vin**3
            v3 += z3[idx[g.out]] * i3
            v3_bound += abs(z3[idx[g.out]] * i3)
        out[float(f1)] = (20 * math.log10(abs(v3) / abs(v[-1])), 20 * math.log10(v3_bound / abs(v[-1])))
    spec_tone = out[float(s["hd3_tone_hz"])]
    worst_f = max(out, key=lambda k: out[k][0])
    return {"dbc": spec_tone[0], "bound_dbc": spec_tone[1], "worst_dbc": out[worst_f][0], "worst_hz": worst_f,
            "per_tone": out, "worst_pair_vp": worst_pair, "pair": pr,
            "single_pair_dbc": 20 * math.log10(pr["k3"] * worst_pair**2)}


def omega_spread(d: FilterDesign) -> dict:
    c = specification.conditions()
    r = spread.rel_spread("res", "sw_sky130_fd_pr__res_xhigh_po_rs")
    cap = spread.rel_spread("cap", "sw_cap_mim_ca")
    rn = spread.rel_spread("res", "sw_rdn")
    tcx = spread.resistor_tc1()
    tcn = spread.named_tc1("tc1rsn")
    # composite bias resistor Rx (xhigh_po) + Rn (n-diffusion) with zero first-order TC
    ratio = -tcx / tcn  # Rn / Rx
    def r_comp(corner: str) -> float:
        return (r[corner] + ratio * rn[corner]) / (1 + ratio)
    dt_hot, dt_cold = c["temp_max"] - c["temp_nom"], c["temp_min"] - c["temp_nom"]
    w_fast = 1.0 / (min(r_comp("low"), r_comp("high")) * cap["low"])
    w_slow = 1.0 / (max(r_comp("low"), r_comp("high")) * cap["high"])
    return {
        "r": r, "cap": cap, "rn": rn, "tcx": tcx, "tcn": tcn, "ratio": ratio,
        "xhigh_only_fast": 1.0 / (r["low"] * cap["low"] * (1 + tcx * dt_hot)),
        "xhigh_only_slow": 1.0 / (r["high"] * cap["high"] * (1 + tcx * dt_cold)),
        "w_fast": w_fast, "w_slow": w_slow,
        "trim_step": (1 + d.trim_range) ** (2.0 / (2**d.trim_bits - 1)) - 1.0,
    }


def leakage(d: FilterDesign, pr: dict | None = None) -> dict:
    """Off current: every path from VDD to ground has an off nfet_01v8_lvt in series (the input
    devices' degeneration/enable devices, the CMFB and bias switches); their total width times
    the hot, fast leakage per um."""
    pr = pr or pair(d)
    leak = devices.leakage_per_um("ff")
    net = filter_network(d)
    w_deg = sum(2.0 * d.w_deg * d.deg_scale * g.g / pr["gm"] for g in net.gms)
    w_other = 2.0 * 2.0 * len(net.cells()) + 20.0  # CMFB tail switches (2 x 2 um per cell), bias switches
    w = w_deg + w_other
    return {"per_um": leak, "w_footer_um": w, "off_a": leak[devices.NMOS] * w}


def area(d: FilterDesign) -> dict:
    net = filter_network(d)
    c_total = sum(2 * c.c for c in net.caps)
    mim = c_total / d.mim_density * 1e-6  # um^2 -> mm^2
    mim_array = mim * 1.6  # unit caps, spacing, a ring of dummies
    cells = len(net.cells())
    gm_area = cells * 60e-6 * 50e-6 * 1e6  # 60 um x 50 um per cell with guard ring and CMFB
    bias = 120e-6 * 80e-6 * 1e6
    total = (mim_array + gm_area + bias) * 1.4  # routing and shields
    return {"c_total_f": c_total, "mim_mm2": mim, "mim_array_mm2": mim_array, "cells": cells,
            "gm_mm2": gm_area, "bias_mm2": bias, "total_mm2": total}


def enable_time(d: FilterDesign) -> dict:
    t = specification.target()
    sig = min(-r.real for r in synthesis().roots) * 2 * math.pi * t["f_norm_hz"]
    tau = 1.0 / sig
    tol = specification.load()["signal"]["settle_tol_pct"] / 100.0
    filt = tau * math.log(1.0 / tol)
    bias = 2e-12 * 0.7 / 10e-6  # 2 pF of bias-line gate capacitance slewed by 10 uA through 0.7 V
    cmfb = 5 * 1.0 / (2 * math.pi * 20e6)  # five time constants of a 20 MHz CMFB loop
    return {"tau_s": tau, "filter_s": filt, "bias_s": bias, "cmfb_s": cmfb, "total_s": filt + bias + cmfb}


def _tbl(head: list[str], rows: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows]


def render(d: FilterDesign = FilterDesign()) -> str:
    spec = specification.load()
    t, c, rows = spec["target"], spec["conditions"], spec["rows"]
    secs = sections(d)
    net = filter_network(d)
    ideal = ideal_budget(d)
    fband = np.linspace(0.0, t["band_hi_hz"], 801)
    peaks = np.abs(response(net, fband)).max(axis=0)
    L: list[str] = []
    L += [
        "# obtau hand analysis and sizing",
        "",
        "Generated by `make hand` (`obtau hand`) from `src/obtau/analysis/hand.py`; every number below is",
        "computed there (synthesis, the node model of `src/obtau/synthesis/gmc.py`, the kit's corner files",
        "and small ngspice device decks). Do not edit by hand.",
        "",
        "## 1. Topology",
        "",
        f"Target: tau_g(W) = {t['slope']:g} W + {t['tau0']:g}, N = {t['order']}, W = 1 at {t['f_norm_hz']/1e6:g} MHz.",
        "The synthesis gives two all-pass biquads H_k = (s^2 - a s + b)/(s^2 + a s + b). Each is built as",
        "H = 1 - 2 BP, fully differential:",
        "",
        "    C1 dV1/dt = gi Vin - gq V1 - g12 V2     (bandpass node, cell A: three input pairs)",
        "    C2 dV2/dt = g21 V1                      (lowpass node,  cell B: one input pair)",
        "    gL Vo     = gx Vin - gy V1              (summer, cell C: gx = gL, gy = 2 gL)",
        "",
        "Why this form and not the capacitor-feedforward Gm-C all-pass (an integrating capacitor returned to",
        "the section input): that one needs a voltage source at the section input, and the second section's",
        "capacitor then loads the first section's integrating node; simulated, the cascade loses the all-pass",
        "property (ripple of several dB). Here every integrating node drives only gates, the section output",
        "is a resistive node (1/gL) that drives the next section's gates, and the all-pass zeros come from a",
        "transconductance ratio (gy/gx = 2) that a layout of unit pairs matches. Fully differential: sign",
        "inversions are wire crossings, even-order distortion and supply/substrate coupling are common-mode.",
        "Every transconductor cell has one output stage and one common-mode feedback loop per output node;",
        "pairs that feed the same node share it (cells A, B, C per section, six cells in all).",
        "",
        "## 2. Element values (per side; gm is the half-circuit gm of a pair)",
        "",
    ]
    L += _tbl(["section", "a", "b", "f0 (MHz)", "Q", "gi=gq (uS)", "g12 (uS)", "g21 (uS)", "gL=gx (uS)", "gy (uS)",
               "C1 (pF)", "C2 (pF)"],
              [[str(k), f"{s.a:.5f}", f"{s.b:.5f}", f"{math.sqrt(s.b)*t['f_norm_hz']/1e6:.3f}",
                f"{math.sqrt(s.b)/s.a:.3f}", f"{s.gi*1e6:.1f}", f"{s.g12*1e6:.1f}", f"{s.g21*1e6:.1f}",
                f"{s.g_sum*1e6:.1f}", f"{s.gy*1e6:.1f}", f"{s.c1*1e12:.3f}", f"{s.c2*1e12:.3f}"]
               for k, s in enumerate(secs, 1)])
    L += [
        "",
        f"Unit transconductance g_unit = {d.g_unit*1e6:.0f} uS sets every capacitor (gi = gq = g21 = g_unit;",
        "C1 = g_unit/(a w0), C2 = g_unit/(k2 w0), g12 = b w0 C1/k2). With the lowpass nodes scaled to the",
        f"input swing (k2 chosen so that max |V2/Vin| = {d.v2_peak:g}), g12 comes out equal to g_unit as well: all",
        "pairs except gy are one unit, gy is two, so the layout is an array of identical unit pairs.",
        "",
        "Node swing over DC to 10 MHz, per volt of input (the node scaling):",
        "",
    ]
    L += _tbl(["node"] + net.nodes, [["max abs(V/Vin)"] + [f"{p:.3f}" for p in peaks]])
    L += [
        "",
        "No internal node swings more than the input, so every pair sees at most the 200 mVppd test level.",
        "",
        "## 3. What the ideal transfer function already uses",
        "",
        "Computed from H(s) on 4001 points over DC to 10 MHz (`obtau.measure`, the same code every bench uses):",
        "",
    ]
    lin_row, sw_row, rip_row = rows["linearity"], rows["delay_swing"], rows["ripple"]
    L += _tbl(["figure", "ideal H(s)", "limit in force", "share of the budget used by the ideal"], [
        ["group delay at DC", f"{ideal['delay_dc_s']*1e9:.2f} ns", "-", "-"],
        ["group delay at 10 MHz", f"{ideal['delay_edge_s']*1e9:.2f} ns", "-", "-"],
        ["delay swing", f"{ideal['delay_swing_s']*1e9:.2f} ns", f">= {sw_row.limit:g} % of this", "reference (100 %)"],
        ["deviation from LS line", f"{ideal['linearity_pct']:.2f} % of swing", f"<= {lin_row.limit:g} %",
         f"{100*ideal['linearity_pct']/lin_row.limit:.0f} %"],
        ["magnitude ripple", f"{ideal['ripple_db']:.1e} dB", f"<= {rip_row.limit:g} dB", "0 %"],
    ])
    L += [
        "",
        f"The ideal already uses {ideal['linearity_pct']:.2f} % of the {lin_row.limit:g} % linearity budget: the circuit has",
        f"{lin_row.limit-ideal['linearity_pct']:.2f} points of swing left for gm/C error, finite gain, parasitics and mismatch.",
        "That is the tightest budget of the block; sections 5 and 9 show what uses it.",
        "",
    ]
    L += ["## 4. Devices, transconductor and headroom (ngspice, tt, 27 C, |Vds| = VDD/2, W = 10 um)", ""]
    ops = devices.operating_points()
    vds_load = spec["conditions"]["vdd_nom"] - d.vcm
    loads = devices.operating_points(((devices.PMOS, d.gm_id_load, (4.0, 8.0, 16.0)),), vds=vds_load)
    hr = headroom(d)
    pr = pair(d)
    L += _tbl(["device", "L (um)", "gm/Id (1/V)", "J (uA/um)", "gm/gds", "fT (GHz)", "|Vgs| (V)"],
              [[p.model.replace("sky130_fd_pr__", ""), f"{p.l:g}", f"{p.gm_id:.2f}", f"{p.j_ua_per_um:.2f}",
                f"{p.gain:.0f}", f"{p.ft_ghz:.2f}", f"{p.vgs:.3f}"] for p in ops])
    p_load = next(p for p in loads if p.l == d.l_load)
    a_est = 2.0 * pr["gm_per_itot"] / d.gm_id_load * p_load.gain
    L += [
        "",
        "Transconductor: a pseudo-differential nfet_01v8_lvt pair (no tail). Each input device's source goes to",
        "ground through an nfet_01v8_lvt in triode whose gate is the enable: it is the source degeneration when",
        "`en` is high and the power-down switch when `en` is low. Why no tail: at 1.14 V a tail costs 0.1 V that",
        "the PMOS load needs (below), and a pseudo-differential pair of square-law devices is linear in the",
        "differential signal: i1 - i2 = 2 K (Vcm - Vt) vd, so its residual HD3 comes from mobility degradation",
        "and the degeneration, not from the pair. The common mode, which a tail would have rejected, is held by",
        "each cell's CMFB, and the device current is set by the common-mode level, which the bias generates as",
        "the gate voltage of a replica device carrying the reference current (a replica bias).",
        "",
        f"Reference pair (W = {d.w_pair:g} um, L = {d.l_pair:g} um, degeneration W/L = {d.w_deg:g}/{d.l_deg:g} um, gates at",
        f"{d.vcm:g} V), simulated: {pr['i_dev']*1e6:.1f} uA per device, Gm = {pr['gm']*1e6:.1f} uS, Gm per total current",
        f"{pr['gm_per_itot']:.2f} /V, degeneration N = gm Rs = {pr['n']:.2f} (source at {pr['vs']*1e3:.0f} mV).",
        "Larger Gm are made of m reference pairs.",
        "",
        f"Headroom at VDD = {spec['conditions']['vdd_min']:g} V: the common mode is {hr['vcm']:g} V; the largest per-side swing is",
        f"{hr['swing']*1e3:.0f} mV (the bandpass nodes), which leaves {hr['vds_p']:.2f} V for the PMOS load. Its saturation",
        f"voltage 2/(gm/Id)_p must fit: (gm/Id)_p >= {hr['gm_id_load_min']:.1f}, chosen {d.gm_id_load:g}. The headroom, not",
        "the noise, sets the load. No PMOS cascode fits; an nfet_01v8_lvt cascode sits between the input drains",
        "and the output, its gate from the bias.",
        "",
        f"The PMOS load at its real operating point (|Vds| = VDD - Vcm = {vds_load:.2f} V, gm/Id = {d.gm_id_load:g}):",
        "",
    ]
    L += _tbl(["L (um)", "J (uA/um)", "gm/gds", "|Vgs| (V)"],
              [[f"{p.l:g}", f"{p.j_ua_per_um:.3f}", f"{p.gain:.0f}", f"{p.vgs:.3f}"] for p in loads])
    L += [
        "",
        f"Its intrinsic gain stops growing beyond L = 8 um at this |Vds|; L = {d.l_load:g} um is chosen. The output",
        "conductance is then the load's: A0 = Gm/gds_p = 2 (Gm/Itot)/(gm/Id)_p x (gm/gds)_p",
        f"= 2 x {pr['gm_per_itot']:.2f}/{d.gm_id_load:g} x {p_load.gain:.0f} = {a_est:.0f}. This is an upper estimate: at the",
        "low-supply corner and with the swing, |Vds| shrinks toward the saturation voltage and the gain with it.",
        "",
        "## 5. DC gain, parasitic pole and parasitic capacitance budget",
        "",
        "Each row changes one imperfection in the node model, applied to every transconductor:",
        "",
    ]
    cases = [("ideal", Parasitics())] + [(f"A0 = {a:g}", Parasitics(dc_gain=a)) for a in (30, 50, 100, 150, 300)] \
        + [(f"pole {fp/1e9:g} GHz", Parasitics(f_pole=fp)) for fp in (0.2, 0.5, 1.0, 2.0) for fp in [fp * 1e9]] \
        + [(f"C_node {cn*1e15:g} fF", Parasitics(c_node=cn)) for cn in (20e-15, 50e-15, 100e-15)]
    tab = []
    for name, par in cases:
        m = _figs(net, par, ideal)
        tab.append([name, f"{m['swing_pct']:.1f}", f"{m['linearity_pct']:.2f}", f"{m['ripple_db']:.3f}", f"{m['gain_db']:.2f}"])
    L += _tbl(["case", "swing (% of ideal)", "linearity (% of swing)", "ripple (dB)", "DC gain (dB)"], tab)
    m_req = _figs(net, Parasitics(dc_gain=d.dc_gain_min, f_pole=d.f_pole_min, c_node=0.3 * d.c_node_par), ideal)
    a_c = 100.0
    comp = network([replace(sv, gq=sv.gq - (sv.gi + sv.gq + sv.g12) / a_c) for sv in sections(d)])
    ctab = []
    for ratio in (0.7, 0.85, 1.0, 1.2, 1.4):
        m0 = _figs(net, Parasitics(dc_gain=a_c * ratio), ideal)
        m1 = _figs(comp, Parasitics(dc_gain=a_c * ratio), ideal)
        ctab.append([f"{a_c*ratio:.0f}", f"{m0['ripple_db']:.2f}", f"{m1['ripple_db']:.2f}", f"{m1['linearity_pct']:.2f}"])
    L += [
        "",
        "Finite gain and excess phase eat the ripple budget, not the delay: output conductance at the bandpass",
        "node adds damping that lowers the bandpass peak, so 1 - 2 BP no longer reaches -1 at resonance, and excess",
        "phase enhances the section Q. The summer's own output conductance scales both of its paths alike and",
        "costs only flat gain. Parasitic node capacitance detunes w0 (swing and linearity), so C1 and C2 are drawn",
        f"smaller by the parasitic the layout adds (about {d.c_node_par*1e15:g} fF per node and side); what remains is its",
        "uncertainty, taken as 30 %.",
        "",
        "The bandpass node carries four units of pair output conductance (gi = 2 units, gq, g12) against one",
        "unit of damping gq, so A0 at that node sets the ripple directly. Designing gq smaller by the expected",
        f"output conductance (here for A0 = {a_c:g}) removes most of it; what stays is the spread of A0:",
        "",
    ]
    L += _tbl(["actual A0", "ripple, gq as synthesized (dB)", "ripple, gq compensated (dB)", "linearity, compensated (%)"],
              ctab)
    L += [
        "",
        "Requirements taken: gq is compensated for the A0 that the transistor-level cell measures at typical",
        f"(milestone 2; the estimate above, {a_est:.0f}, is an upper bound), and A0 stays within about +-30 % of it over",
        f"the sign-off matrix; the first parasitic pole of every transconductor is >= {d.f_pole_min/1e9:g} GHz. For scale,",
        f"an uncompensated A0 = {d.dc_gain_min:g}, the pole at {d.f_pole_min/1e9:g} GHz and 30 % of the node parasitic give: swing"
        f" {m_req['swing_pct']:.1f} %, linearity {m_req['linearity_pct']:.2f} %,",
        f"ripple {m_req['ripple_db']:.2f} dB (limit {rip_row.limit:g} dB), before mismatch and spread.",
        "",
    ]
    nz = noise(d, pr)
    nrow = rows["noise"]
    s = spec["signal"]
    L += [
        "## 6. Noise",
        "",
        "Every pair with its share of the PMOS load injects 8 k T Gm F of differential current noise into its",
        f"output node, F = (gamma + N)/(1 + N) + gamma (gm/Id)_p/(2 Gm/Itot) = {nz['factor']:.2f} (gamma = {d.gamma:g}, N = {pr['n']:.2f});",
        f"the node model carries each to the output, integrated from {s['noise_lo_hz']:g} Hz to {s['noise_hi_hz']/1e6:g} MHz:",
        "",
    ]
    L += _tbl(["node"] + [n for n, _ in nz["per_node"]], [["uVrms"] + [f"{math.sqrt(v)*1e6:.1f}" for _, v in nz["per_node"]]])
    L += [
        "",
        f"Total thermal output noise: {nz['total_v']*1e6:.0f} uVrms; the brief asks {nrow.brief:g} uVrms, the limit in force is",
        f"{nrow.limit:g} uVrms. The kT/C sum over all integrating capacitors is {nz['ktc_v']*1e6:.0f} uVrms: the rest is the",
        "transconductors' excess (F and the number of pairs per node, and the summer's gain of 2/k1 on V1).",
        "Node scaling is the cheapest lever: a larger V1 lowers the noise the integrators add relative to the",
        "signal and shrinks gy, at the cost of larger signals at the pairs V1 feeds. At the same g_unit:",
        "",
    ]
    scan = []
    for v1, v2 in ((1.0, 1.0), (1.5, 1.0), (2.0, 1.0), (2.0, 2.0), (2.5, 1.0)):
        dd = replace(d, v1_peak=v1, v2_peak=v2)
        h = hd3(dd, pr)
        scan.append([f"{v1:g}", f"{v2:g}", f"{noise(dd, pr)['total_v']*1e6:.0f}", f"{current(dd, pr)['total_a']*1e6:.0f}",
                     f"{h['worst_dbc']:.1f}", f"{h['worst_pair_vp']*1e3:.0f}"])
    L += _tbl(["V1 peak", "V2 peak", "noise (uVrms)", "current (uA)", "worst in-band HD3 (dBc)", "largest pair input (mV)"], scan)
    L += [
        "",
        f"Chosen: V1 peak {d.v1_peak:g}, V2 peak {d.v2_peak:g}. Beyond node scaling, noise power falls only as",
        "1/(capacitance), with current in proportion (section 14).",
        "",
    ]
    cur = current(d, pr)
    arow = rows["active_current"]
    L += ["## 7. Current budget", ""]
    L += _tbl(["cell", "pairs", "pairs (uA)", "CMFB, CMFF, sink (uA)"],
              [[n, str(k), f"{p*1e6:.1f}", f"{cm*1e6:.1f}"] for n, k, p, cm in cur["cells"]])
    L += [
        "",
        f"Current of a pair = Gm / {cur['per_tail']:.2f} /V (the simulated reference pair); CMFB amplifier {100*d.cmfb_overhead:.0f} % of its cell; bias core,",
        "replica, start-up and "
        f"enable logic {d.bias_current*1e6:.0f} uA. Total {cur['total_a']*1e6:.0f} uA against {arow.limit:g} uA",
        f"({100*cur['total_a']/(arow.limit*1e-6):.0f} %).",
        "",
        "Common mode. A pseudo-differential pair passes its input common mode to its output current (Gm per",
        "side), so each cell's CMFB must absorb the common-mode error of the cells feeding it. Inside a section,",
        "cell A feeds cell B and B feeds A (through g12): two inverting common-mode stages, a positive loop.",
        "The transistor-level work of milestone 2 went through three CMFB forms, and the budget above is the",
        "third's: (1) a quarter of the load steered by a diode-loaded CMFB ran out of range and latched V1 and",
        "V2 to the rails; (2) the whole long (L = 8 um) load steered through a diode mirror had enough range but",
        "its gate pole (the load's fT/3, well under 1 MHz) sat far below the loop's crossover, and the second",
        "section's common mode relaxed with a period of about 1 us; (3) an amplifier with gain (two pairs into a",
        f"pfet mirror, output at high impedance) steers a short, fast {100*(1-d.static_share):.0f} % share of the loads, the",
        f"other {100*d.static_share:.0f} % is static from the replica, and Miller capacitors from the amplifier output to both",
        "outputs (a common-mode node, so differentially they are capacitance to a quiet node, absorbed in C1 and",
        "C2) split the loop's poles. Its common-mode conductance is G = A_cmfb gm_ctrl, with A_cmfb about"
        f" {d.cmfb_gain:g} and gm_ctrl",
        f"the steered share's transconductance at gm/Id = {d.gm_id_ctrl:g}; its current is {100*d.cmfb_overhead:g} % of the cell's.",
        "",
    ]
    cml = cm_loops(d, pr)
    L += _tbl(["cell", "sum Gm in (uS)", "G_cm (uS)", "sum Gm / G_cm"],
              [[n, f"{a*1e6:.0f}", f"{b*1e6:.0f}", f"{a/b:.3f}"] for n, (a, b) in cml["cells"].items()])
    L += [
        "",
        "The A-B loop runs from V2 back to V1 only through A's g12 input: T = (g12/G_A)(g21/G_B) = "
        + ", ".join(f"{t:.4f}" for t in cml["loops"].values()) + ".",
        "A small T is not enough on its own: a pseudo-differential pair's common-mode current is unbounded",
        "(square law) while a CMFB's correction saturates, so a latched state can exist in large signal. Cell",
        "A therefore also has a common-mode feedforward on its g12 input (a replica pair on V2p and V2n into a",
        "pfet diode that mirrors half its current into each output), which supplies the common-mode current",
        f"the g12 pair draws at any level; its current is in the table above. With {100*d.cmff_residual:g} % left",
        "uncancelled, T = " + ", ".join(f"{t:.5f}" for t in cml["loops_ff"].values()) + ". The summer cells",
        "close no such loop (their gL pair feeds back their own common mode, negatively). The feedforward was",
        "still not enough at cold corners (the replica leaves saturation at large overdrive): cell B's pair turned",
        "off with V1 low and its static loads pulled V2 to VDD. Cell B therefore has all its loads steered and a",
        f"fixed long nfet sink of {100*d.b_sink:g} % of its side current, so V2 stays defined whatever V1 does. Whether",
        "every corner powers up into the intended state is the enable bench's job at milestone 2.",
        "",
    ]
    h3 = hd3(d, pr)
    psrr_cells = len(net.cells())
    L += [
        "## 8. Distortion at 200 mVppd, 2 MHz",
        "",
        f"The reference pseudo-differential pair (section 4), simulated, gives {pr['hd3_dbc']:.1f} dBc at {pr['vp']*1e3:.0f} mV peak;",
        f"its k3 = HD3/vp^2 = {pr['k3']:.3g} /V^2 carries it to other amplitudes (weak nonlinearity).",
        f"The largest pair input at any in-band tone is {h3['worst_pair_vp']*1e3:.0f} mV peak ({h3['single_pair_dbc']:.1f} dBc alone).",
        "Every pair's third-harmonic current, injected at its output node and carried to the output at 3 f, added",
        "as phasors (weak nonlinearity):",
        "",
    ]
    L += _tbl(["tone (MHz)"] + [f"{f/1e6:g}" for f in h3["per_tone"]],
              [["HD3 (dBc)"] + [f"{v[0]:.1f}" for v in h3["per_tone"].values()]])
    L += [
        "",
        f"At the specification tone: {h3['dbc']:.1f} dBc against {rows['hd3'].limit:g} dBc; the worst in-band tone"
        f" ({h3['worst_hz']/1e6:g} MHz) {h3['worst_dbc']:.1f} dBc.",
        f"The magnitude bound at the specification tone (every pair in the worst phase) is {h3['bound_dbc']:.1f} dBc; the",
        "transistor-level transient at milestone 2 decides. The sizing was chosen on the worst tone, not on the",
        "specification tone alone, so that a phase cancellation at 2 MHz is not what meets the limit.",
        "",
        "## 9. PSRR",
        "",
        "The supply reaches a fully differential cell only as common mode: through the PMOS loads it moves both",
        f"outputs together, and the CMFB loop (required: loop gain >= {20*math.log10(1/PSRR_CMFB):.0f} dB at 1 MHz) suppresses that. It",
        "turns into a differential output only through mismatch between the two sides. With a "
        f"{100*PSRR_MISMATCH:g} % (3 sigma) mismatch of",
        f"the load output conductances, the supply-to-differential gain is about {PSRR_MISMATCH:g} x {PSRR_CMFB:g} ="
        f" {20*math.log10(PSRR_MISMATCH*PSRR_CMFB):.0f} dB per cell;",
        f"the {psrr_cells} cells of the signal path added in magnitude give {20*math.log10(psrr_cells*PSRR_MISMATCH*PSRR_CMFB):.0f} dB,"
        f" a PSRR of {-20*math.log10(psrr_cells*PSRR_MISMATCH*PSRR_CMFB):.0f} dB",
        f"against the {rows['psrr'].limit:g} dB limit. The bias core references its current to the composite resistor,",
        "not to VDD (constant-gm), so gm itself moves little with the supply. The Monte Carlo bench measures the",
        "mismatch-driven figure.",
        "",
    ]
    en = enable_time(d)
    lk = leakage(d, pr)
    L += [
        "## 10. Enable, power-down and off current",
        "",
        "`en` low: the input devices' degeneration devices (their gate is `en`) open, the CMFB pairs' native",
        "tails and the bias core's branches are opened by nfet_01v8_lvt switches in series, and the PMOS load",
        "gates are pulled to VDD. Every path from VDD to ground then has an off nfet_01v8_lvt in series. The",
        "native nfet_03v3_nvt cannot be turned off from its gate (it conducts at Vgs = 0), which is why its",
        "switch is in series.",
        "",
        "Leakage at Vgs = 0 per um of width, ff, 85 C, |Vds| = 1.26 V (ngspice):",
        "",
    ]
    L += _tbl(["device", "A/um"], [[k.replace("sky130_fd_pr__", ""), f"{v:.2e}"] for k, v in lk["per_um"].items()])
    L += [
        "",
        f"About {lk['w_footer_um']:.0f} um of switch width gives {lk['off_a']*1e9:.1f} nA off current (limit",
        f"{rows['off_current'].limit:g} nA). The PMOS LVT devices leak far more, which is why no off path may rely on them.",
        "",
        "The enable and trim inverters and the start-up's enable device are static CMOS whose one off device",
        "carries the whole leakage of the gate. Drawn in lvt (nfet L = 0.15, pfet L = 0.35 um) they gave",
        "309 nA of off current at fs/nom/low/1.26 V/85 C (milestone-3 sign-off): a fast-PMOS corner, which the",
        "ff table above does not show. They are therefore standard-Vt nfet_01v8 and pfet_01v8 (L = 0.35 um),",
        "two kit devices outside the four named ones; this is their reason. Per um, Vgs = 0, |Vds| = 1.26 V, 85 C:",
        "",
    ]
    L += _tbl(["device", "L (um)", "corner", "A/um"],
              [[m.replace("sky130_fd_pr__", ""), f"{l:g}", c, f"{v:.2e}"] for m, l, c, v in devices.logic_leakage()])
    L += [
        "",
        f"Enable: bias core start-up and the bias lines charging (2 pF through 0.7 V at 10 uA) {en['bias_s']*1e9:.0f} ns;",
        f"CMFB settling {en['cmfb_s']*1e9:.0f} ns; the filter's slowest pole has tau = {en['tau_s']*1e9:.1f} ns, so a disturbance",
        f"decays to 2 % in {en['filter_s']*1e9:.0f} ns. Total about {en['total_s']*1e9:.0f} ns against "
        f"{rows['enable_time'].limit:g} us.",
        "",
    ]
    sp = omega_spread(d)
    L += [
        "## 11. Spread of gm/C, and how the delay swing is held",
        "",
        "A constant-gm bias makes every gm track 1/R of its resistor, so w0 = gm/C moves as 1/(R C).",
        "From the kit's `continuous/parameters_*` files:",
        "",
    ]
    L += _tbl(["element", "low", "nominal", "high"], [
        ["res_xhigh_po sheet", *(f"{sp['r'][k]:.3f}" for k in ("low", "nom", "high"))],
        ["res_generic_nd sheet", *(f"{sp['rn'][k]:.3f}" for k in ("low", "nom", "high"))],
        ["cap_mim_m3_1 area cap", *(f"{sp['cap'][k]:.3f}" for k in ("low", "nom", "high"))],
    ])
    tab = []
    for name, g in (("w0 +30 %", 1.3), ("w0 +20 %", 1.2), ("w0 +10 %", 1.1), ("w0 +5 %", 1.05), ("nominal", 1.0),
                    ("w0 -5 %", 0.95), ("w0 -10 %", 0.9), ("w0 -20 %", 0.8)):
        m = _figs(net, Parasitics(g_scale=g), ideal)
        tab.append([name, f"{m['swing_pct']:.1f}", f"{m['linearity_pct']:.2f}"])
    L += ["", "Delay swing and linearity against a w0 error (node model):", ""]
    L += _tbl(["w0", "swing (% of ideal)", "linearity (% of swing)"], tab)
    L += [
        "",
        f"A fast w0 shrinks the swing (the band covers less of the designed curve); +10 % already leaves"
        f" {_figs(net, Parasitics(g_scale=1.1), ideal)['swing_pct']:.0f} %.",
        f"xhigh_po alone has TC1 = {sp['tcx']*1e3:.2f}e-3/K: with the process corners, w0 would run from "
        f"{sp['xhigh_only_slow']:.2f} to {sp['xhigh_only_fast']:.2f} of nominal over corners and -40..85 C.",
        "",
        "The design holds the swing with two measures:",
        "",
        f"1. Temperature: the bias resistor is xhigh_po in series with n-diffusion (res_generic_nd, TC1 =",
        f"   +{sp['tcn']*1e3:.2f}e-3/K) in the ratio Rn/Rx = {sp['ratio']:.2f}, which cancels the first-order TC. Both are",
        "   kit devices outside the four named ones; the reason is this section: a constant-gm bias needs a",
        "   resistor, and only a pair of opposite-TC resistors keeps w0 within the swing budget over temperature.",
        "   Cost: about 0.002 mm2 and no current. Residual (second-order TC, MOS deviation from square law) is",
        "   measured over the sign-off matrix at milestone 2.",
        f"2. Process: a {d.trim_bits}-bit trim of the bias resistor (switched segments, nfet_01v8_lvt switches in the",
        f"   resistor string) covers w0 x (1 +- {d.trim_range:g}), steps of {100*sp['trim_step']:.1f} %. Process alone spans",
        f"   {sp['w_slow']:.2f} to {sp['w_fast']:.2f} of nominal (composite resistor, MIM). Production test: at 27 C and 1.2 V,",
        "   apply a tone and pick the code whose output phase at 5 MHz is closest to the synthesized phase; the",
        f"   residual is half a step, {50*sp['trim_step']:.1f} %. Cost: {d.trim_bits} digital pins, a few um2 of switches, no current,",
        "   and no effect on enable time (static code). Figures are reported trimmed and untrimmed.",
        "",
        "Supply: constant-gm is first-order supply independent; +-5 % VDD moves gm by about 1 % through output",
        "conductance.",
        "",
        "3. Degeneration (added at milestone 2, from the transistor-level corners): each pair's triode source",
        "   degeneration is about a quarter of 1/Gm, and with its gate at VDD its resistance follows the",
        "   electron mobility and the supply, not R: the cells' Gm fell 13 to 16 % from -40 to 85 C and moved",
        "   about 11 % between 1.14 and 1.26 V, which one trim code cannot hold (first sign-off: 63 of 180",
        "   conditions met swing, linearity and ripple together). The bias now drives every degeneration gate",
        "   from `vdeg`, a loop that makes a sense copy of the degeneration device carry a copy of the reference",
        f"   current at the voltage of a copy of the trimmed bias resistor, so R_deg = {BiasParams().r_deg_ratio:g} R at every",
        "   temperature, supply and trim code (cells/bias.py tells the circuit). The degeneration devices are",
        f"   drawn {d.deg_scale:g}x wider so that vdeg stays well below VDD at 1.14 V and 85 C. Cost: two mirror branches",
        f"   of {BiasParams().deg_i:g} x i_ref, {BiasParams().deg_copy} copies of the resistor, no effect on noise.",
        "",
    ]
    ar = area(d)
    L += [
        "## 12. Area",
        "",
        f"Integrating capacitance {ar['c_total_f']*1e12:.1f} pF in all (both sides) at {d.mim_density*1e15:g} fF/um2 is",
        f"{ar['mim_mm2']:.4f} mm2 of MIM, {ar['mim_array_mm2']:.4f} mm2 as unit arrays with dummies; {ar['cells']} transconductor",
        f"cells at 60 x 50 um with guard rings {ar['gm_mm2']:.4f} mm2; bias and trim {ar['bias_mm2']:.4f} mm2; with 40 % for routing",
        f"and shields: about {ar['total_mm2']:.3f} mm2 against {rows['area'].limit:g} mm2.",
        "",
        "## 13. Operating conditions",
        "",
        f"Typical: tt FETs, nominal resistors and MIM, VDD = {c['vdd_nom']:g} V, {c['temp_nom']:g} C.",
        f"Extremes: every FET corner ({', '.join(c['fet_corners'])}) with every resistor corner ({', '.join(c['res_corners'])})",
        f"and MIM corner ({', '.join(c['cap_corners'])}), composed from `continuous/parameters_*`, at VDD {c['vdd_min']:g} and",
        f"{c['vdd_max']:g} V and {c['temp_min']:g} and {c['temp_max']:g} C. Mismatch: {spec['montecarlo']['runs']} fixed-seed Monte Carlo runs.",
        "",
        "## 14. Limits in force",
        "",
    ]
    need = d.bias_current + (cur["total_a"] - d.bias_current) * (nz["total_v"] / (nrow.brief * 1e-6)) ** 2
    L += [
        "Every row keeps the brief's figure except the one below. The noise and the current rows cannot both hold",
        f"at the brief's figures with this topology: at {cur['total_a']*1e6:.0f} uA (limit {arow.brief:g} uA) the thermal",
        f"output noise is {nz['total_v']*1e6:.0f} uVrms while the worst in-band HD3 is held at {h3['worst_dbc']:.1f} dBc;",
        f"meeting {nrow.brief:g} uVrms needs (noise/{nrow.brief:g})^2 = {(nz['total_v']/(nrow.brief*1e-6))**2:.2f} times the capacitance",
        f"and pair current, {need*1e6:.0f} uA, over the current limit. Larger internal swings",
        "trade the noise back against HD3 (sections 6 and 8).",
        "",
    ]
    revised = [r for r in rows.values() if r.revised]
    L += _tbl(["row", "brief", "in force", "reason"], [[r.id, f"{r.brief:g} {r.unit}", f"{r.limit:g} {r.unit}", r.reason]
                                                       for r in revised] or [["(none)", "", "", ""]])
    L += [
        "",
        f"Margins by this analysis: noise {nz['total_v']*1e6:.0f} of {nrow.limit:g} uVrms, current {cur['total_a']*1e6:.0f} of",
        f"{arow.limit:g} uA, HD3 {h3['dbc']:.1f} dBc (worst tone {h3['worst_dbc']:.1f}), enable {en['total_s']*1e6:.2f} us, off current",
        f"{lk['off_a']*1e9:.0f} nA, area {ar['total_mm2']:.3f} mm2. The tightest is linearity, where the ideal H already uses",
        f"{ideal['linearity_pct']:.2f} of {lin_row.limit:g} %; it keeps the brief's figure because sections 5 and 11 show it",
        "reachable with the trim and the gain requirements.",
    ]
    from .candidates import section

    L += [""] + section()
    from .pelgrom import section as pelgrom_section

    L += [""] + pelgrom_section(d, pr)
    L.append("")
    return "\n".join(L)
