"""Routing capacitance of the delay nodes, read from the extracted netlist.

The integrating nodes (v1p/v1n, v2p/v2n of each section) carry, besides the MIM capacitor,
the capacitance of their routing, of the top plates to the grounded met5 shield and the
coupling between the two sides.  For the differential signal a capacitance between the p
and n node of the same pair counts twice (each side sees it against an opposite signal);
capacitance to any other net counts once.  The per-side equivalent is what the schematic
subtracts from the drawn MIM (cells.top.TopParams.c_route), so that the laid-out filter has
the synthesized node capacitance.
"""

from __future__ import annotations

import re
from collections import defaultdict
from pathlib import Path

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
NODE = re.compile(r"xxs(\d+)_v([12])([pn])$")


def _value(text: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(m.group(1)) * UNITS[m.group(2)[:1].lower()]


def node_caps(pex_text: str) -> dict[int, dict[str, float]]:
    """{section: {"c1": F, "c2": F}}: the per-side differential equivalent routing capacitance
    of each integrating node pair (mean of the p and n sides)."""
    eq: dict[tuple[int, str, str], float] = defaultdict(float)
    for line in pex_text.replace("\n+", " ").splitlines():
        tok = line.split()
        if len(tok) < 4 or not tok[0].startswith("C"):
            continue
        a, b, c = tok[1], tok[2], _value(tok[3])
        for n, o in ((a, b), (b, a)):
            m = NODE.match(n)
            if not m:
                continue
            mo = NODE.match(o)
            same_pair = mo is not None and mo.group(1, 2) == m.group(1, 2) and mo.group(3) != m.group(3)
            eq[m.groups()] += 2 * c if same_pair else c
    out: dict[int, dict[str, float]] = {}
    for (sec, node, side), c in eq.items():
        out.setdefault(int(sec), {}).setdefault(f"c{node}", 0.0)
        out[int(sec)][f"c{node}"] += c / 2
    return out


def read(pex: Path) -> dict[int, dict[str, float]]:
    return node_caps(Path(pex).read_text())
