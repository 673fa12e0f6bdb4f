"""Behavioural obtau: the synthesized, scaled cascade with ideal transconductors.

Bench-only.  Written from the same element list (obtau.synthesis.gmc.network)
as the hand-analysis node model, fully differential: every transconductor is a
pair of ideal VCCS (G elements), half the current per side, every capacitor a
pair of per-side capacitors.
"""

from __future__ import annotations

from ..synthesis.gmc import GND, IN, Network

SUBCKT = "obtau_ideal"
R_DC = 1e12  # ohm, a DC path for floating integrator nodes; its loss is far below any tolerance


def _pins(node: str, out: str) -> tuple[str, str]:
    if node == IN:
        return ("inp", "inn")
    if node == out:
        return ("outp", "outn")
    return (f"{node}_p", f"{node}_n")


def netlist(net: Network) -> str:
    out = net.output
    lines = [
        f"* {SUBCKT}: behavioural all-pass cascade, ideal transconductors (bench only)",
        f".subckt {SUBCKT} inp inn outp outn vdd vss en vcm",
        "* the common-mode reference the driver uses (an ideal source: this model is bench-only)",
        "Vcmref vcm 0 0.6",
    ]
    for g in net.gms:
        op, on = _pins(g.out, out)
        ip, in_ = _pins(g.inp, out)
        if g.sign < 0:
            ip, in_ = in_, ip
        # G n+ n- nc+ nc- : current flows from n+ through the source to n-
        lines += [
            f"G{g.name}p 0 {op} {ip} {in_} {g.g / 2:.9e}",
            f"G{g.name}n {on} 0 {ip} {in_} {g.g / 2:.9e}",
        ]
    for c in net.caps:
        ap, an = _pins(c.a, out)
        bp, bn = ("0", "0") if c.b == GND else _pins(c.b, out)
        lines += [f"C{c.name}p {ap} {bp} {c.c:.9e}", f"C{c.name}n {an} {bn} {c.c:.9e}"]
    for node in net.nodes:
        for pin in _pins(node, out):
            lines.append(f"Rdc_{pin} {pin} 0 {R_DC:g}")
    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)
