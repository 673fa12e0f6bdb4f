"""Block 3's ideal Gm-C ladder bench: ngspice AC on the scaled sixth-order ladder, both outputs.

Bench-only: every transconductor is an ideal VCCS pair (G elements, half the current per side),
every capacitor a pair of per-side capacitors, written from the same element list as the node
model (`obtau.synthesis.ladder`).  The all-pass output's group delay, read with the project's
shared measurement code (`obtau.measure`), is held against the delay of D(s); the lowpass output's
magnitude against the synthesised N(s)/D(s).  Target, band and tolerances come from
specification/block3.toml.
"""

from __future__ import annotations

from functools import lru_cache

import numpy as np

from .. import measure, specification
from ..synthesis import egd, ladder, zeros
from ..synthesis.gmc import GND, IN, Network
from . import ngspice

SPEC = specification.REPO / "specification" / "block3.toml"
SUBCKT = "obtau3_ideal"
R_DC = 1e12  # ohm, a DC path for every node; its loss is far below any tolerance


def spec() -> dict:
    return specification.load(str(SPEC))


@lru_cache(maxsize=None)
def design() -> ladder.Ladder:
    """The ladder the specification names: order, ripple, numerator order, band edge."""
    t = spec()["target"]
    e = egd.synthesize(int(t["order"]), float(t["ripple"]))
    return ladder.build(e, zeros.flatten(e, int(t["numerator"])), float(t["band_hi_hz"]))


def _pins(node: str) -> tuple[str, str]:
    if node == IN:
        return ("inp", "inn")
    if node == ladder.AP:
        return ("app", "apn")
    if node == ladder.LP:
        return ("lpp", "lpn")
    return (f"{node}_p", f"{node}_n")


def netlist(net: Network, g_faults: dict[str, float] | None = None) -> str:
    """The ideal subcircuit; `g_faults` multiplies named transconductors (planted faults)."""
    g_faults = g_faults or {}
    lines = [f"* {SUBCKT}: block 3 Gm-C ladder, ideal transconductors (bench only)",
             f".subckt {SUBCKT} inp inn app apn lpp lpn"]
    for g in net.gms:
        op, on = _pins(g.out)
        ip, in_ = _pins(g.inp)
        if g.sign < 0:
            ip, in_ = in_, ip
        val = g.g * g_faults.get(g.name, 1.0) / 2.0
        lines += [f"G{g.name}p 0 {op} {ip} {in_} {val:.9e}", f"G{g.name}n {on} 0 {ip} {in_} {val:.9e}"]
    for c in net.caps:
        ap, an = _pins(c.a)
        bp, bn = ("0", "0") if c.b == GND else _pins(c.b)
        lines += [f"C{c.name}p {ap} {bp} {c.c:.9e}", f"C{c.name}n {an} {bn} {c.c:.9e}"]
    for node in net.nodes:
        for pin in _pins(node):
            lines.append(f"Rdc_{pin} {pin} 0 {R_DC:g}")
    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def deck(form: str, dut: str) -> str:
    t, ib = spec()["target"], spec()["ideal_bench"]
    points = ib["points_short"] if form == "short" else ib["points_full"]
    return ngspice.render("ladder_ac.spice", form=form, dut=dut, dut_name=SUBCKT, points=points,
                          fstart=f"{t['band_hi_hz'] / (points - 1) * 0.5:.6g}", fstop=f"{t['band_hi_hz']:.6g}")


def run(form: str = "short", g_faults: dict[str, float] | None = None, tag: str = "") -> dict:
    lad = design()
    folder = ngspice.BUILD / "block3" / "ideal" / (form + (f"_{tag}" if tag else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "obtau3_ideal.spice").write_text(netlist(lad.net, g_faults))
    ngspice.run(ngspice.Run(f"block3/ideal/{form}", folder, deck(form, "obtau3_ideal.spice")))
    f, h_ap = ngspice.read_complex(folder / "ap.dat")
    f2, h_lp = ngspice.read_complex(folder / "lp.dat")
    if not np.array_equal(f, f2):
        raise ngspice.SimError("the two outputs were written on different frequencies")
    t = spec()["target"]
    band = measure.band(f, t["band_lo_hz"], t["band_hi_hz"])
    tau_sim = measure.group_delay(f, h_ap)
    tau_d = lad.delay_s(f)
    err = np.abs(tau_sim - tau_d) / tau_d * 100.0
    mag_sim = 20 * np.log10(np.abs(h_lp))
    mag_syn = 20 * np.log10(np.abs(lad.lowpass(f)))
    mag_err = np.abs(mag_sim - mag_syn)
    i, j = int(np.argmax(np.where(band, err, -1))), int(np.argmax(np.where(band, mag_err, -1)))
    lp_delay = measure.group_delay(f, h_lp)
    return {
        "form": form,
        "points": len(f),
        "delay_error_max_pct": float(err[band].max()),
        "delay_error_at_hz": float(f[i]),
        "lowpass_db_error_max": float(mag_err[band].max()),
        "lowpass_db_error_at_hz": float(f[j]),
        "allpass_ripple_db": measure.ripple_db(h_ap[band]),
        "delay_dc_s": float(tau_sim[band][0]),
        "delay_edge_s": float(tau_sim[band][-1]),
        "delay_ripple_pct": float(100.0 * measure.delay_swing(tau_sim[band]) / tau_sim[band].max()),
        "lowpass_flatness_db": measure.ripple_db(h_lp[band]),
        "lowpass_delay_error_max_pct": float((np.abs(lp_delay - tau_d / 2) / (tau_d / 2) * 100.0)[band].max()),
        "f": f,
        "tau_sim": tau_sim,
        "tau_d": tau_d,
        "mag_sim": mag_sim,
        "mag_syn": mag_syn,
    }


def summary(r: dict) -> str:
    ib = spec()["ideal_bench"]
    return "\n".join([
        f"block 3 ideal ladder bench ({r['form']} form, {r['points']} points): ngspice AC against D(s) and N(s)/D(s)",
        f"  all-pass group delay error max {r['delay_error_max_pct']:.3g} % at {r['delay_error_at_hz'] / 1e6:.4g} MHz "
        f"(tolerance {ib['tolerance_pct']:g} %)",
        f"  lowpass magnitude error max {r['lowpass_db_error_max']:.3g} dB at {r['lowpass_db_error_at_hz'] / 1e6:.4g} MHz "
        f"(tolerance {ib['magnitude_tol_db']:g} dB)",
        f"  delay {r['delay_dc_s'] * 1e9:.2f} ns at DC, {r['delay_edge_s'] * 1e9:.2f} ns at the band edge; "
        f"delay ripple {r['delay_ripple_pct']:.2f} % of the peak; all-pass magnitude ripple {r['allpass_ripple_db']:.2e} dB",
        f"  lowpass with zeros: flatness {r['lowpass_flatness_db']:.3f} dB over the band; its delay is half the "
        f"all-pass one within {r['lowpass_delay_error_max_pct']:.3g} %",
    ])


def passes(r: dict) -> bool:
    ib = spec()["ideal_bench"]
    return r["delay_error_max_pct"] <= ib["tolerance_pct"] and r["lowpass_db_error_max"] <= ib["magnitude_tol_db"]


def main(argv: list[str] | None = None) -> int:
    """`python -m obtau.benches.ladder [--form short|full]`: the bench, its summary, exit 1 when it
    disagrees with the synthesis."""
    import argparse

    p = argparse.ArgumentParser(prog="python -m obtau.benches.ladder")
    p.add_argument("--form", choices=("short", "full"), default="short")
    a = p.parse_args(argv)
    lad = design()
    t = spec()["target"]
    print(f"block 3 ladder (specification/block3.toml): N = {lad.e.order}, r = {lad.e.ripple:g}, numerator order "
          f"{t['numerator']}, band edge {lad.f_edge / 1e6:g} MHz; C = "
          + ", ".join(f"{c * 1e12:.3f}" for c in lad.caps_f()) + " pF per side")
    r = run(a.form)
    print(summary(r))
    ok = passes(r)
    print("  ideal ladder bench: " + ("agrees with the synthesis" if ok else "DISAGREES with the synthesis"))
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
