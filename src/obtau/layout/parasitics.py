"""Routing capacitance of the delay nodes, read from the extracted netlist.

The integrating nodes (v1p/v1n, v2p/v2n of each section) carry, besides the MIM capacitor,
the capacitance of their routing, of the top plates to the grounded met5 shield and the
coupling between the two sides.  For the differential signal a capacitance between the p
and n node of the same pair counts twice (each side sees it against an opposite signal);
capacitance to any other net counts once.  The per-side equivalent is what the schematic
subtracts from the drawn MIM (cells.top.TopParams.c_route), so that the laid-out filter has
the synthesized node capacitance.

The section outputs (o1p/o1n between the sections, outp/outn at the block's output) have no
capacitor to take the routing from: their capacitance sets a parasitic pole gL/Co in series
with each section.  Their per-side equivalent ("co") goes to the pre-layout simulation netlist
as a bench-side estimate, so that the schematic's time scale is centred with it
(cells.top.TopParams.c_scale).
"""

from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
NODE = re.compile(r"xxs(\d+)_v([12])([pn])$")
OUT = re.compile(r"o(\d+)([pn])$|out([pn])$")


def _key(net: str, last: int) -> tuple[int, str, str] | None:
    """(section, node, side) of a delay node or a section output; None for any other net."""
    m = NODE.match(net)
    if m:
        return int(m.group(1)), f"c{m.group(2)}", m.group(3)
    m = OUT.match(net)
    if m:
        return (int(m.group(1)), "co", m.group(2)) if m.group(1) else (last, "co", m.group(3))
    return None


def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)[:1].lower()]


def node_caps(pex_text: str, sections: int = 2) -> dict[int, dict[str, float]]:
    """{section: {"c1": F, "c2": F, "co": F}}: the per-side differential equivalent routing
    capacitance of each integrating node pair and of the section's output pair (mean of the p
    and n sides).  `sections`: how many there are (outp/outn belong to the last)."""
    eq: dict[tuple[int, str, str], float] = defaultdict(float)
    for line in pex_text.replace("\n+", " ").splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].startswith("C"):
            continue
        a, b, c = tok[1], tok[2], _value(tok[3])
        for n, o in ((a, b), (b, a)):
            k = _key(n, sections)
            if k is None:
                continue
            ko = _key(o, sections)
            same_pair = ko is not None and ko[:2] == k[:2] and ko[2] != k[2]
            eq[k] += 2 * c if same_pair else c
    out: dict[int, dict[str, float]] = {}
    for (sec, node, _side), c in eq.items():
        out.setdefault(sec, {}).setdefault(node, 0.0)
        out[sec][node] += c / 2
    return out


def read(pex: Path) -> dict[int, dict[str, float]]:
    return node_caps(Path(pex).read_text())


def net_totals(pex_text: str, nets: list[str]) -> dict[str, float]:
    """Total extracted capacitance (F) on each of `nets`: every capacitor with the net as a
    terminal, to ground or to any other net (coupling counted once per net it touches)."""
    want = {n.lower(): n for n in nets}
    out = {n: 0.0 for n in nets}
    for line in pex_text.replace("\n+", " ").splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].upper().startswith("C"):
            continue
        for t in {tok[1].lower(), tok[2].lower()}:
            if t in want:
                out[want[t]] += _value(tok[3])
    missing = [n for n, c in out.items() if c == 0.0]
    if missing:
        raise ValueError(f"no capacitance on {missing} in the extracted netlist")
    return out
