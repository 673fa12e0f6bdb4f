"""Process and temperature spread of the integrator time constant C/gm, read from the kit.

With a constant-gm bias, every transconductor's gm tracks 1/R of the bias
resistor, so w0 = gm/C moves as 1/(R C).  The resistor and MIM corner values
and the resistor temperature coefficients are read from the combined library's
`continuous/` files, not typed here.
"""

from __future__ import annotations

import re
from pathlib import Path

from ..benches.ngspice import pdk_lib


def _continuous() -> Path:
    return pdk_lib().parent / "continuous"


def corner_param(corner_file: str, name: str) -> tuple[float, float]:
    """(nominal, corner shift) of `.param name = {nom+corner_factor*shift}` in a parameters_* file."""
    text = (_continuous() / corner_file).read_text()
    m = re.search(rf"\.param\s+{re.escape(name)}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text)
    if not m:
        raise KeyError(f"{name} not found in {corner_file}")
    return float(m.group(1)), float(m.group(2))


def rel_spread(kind: str, name: str) -> dict[str, float]:
    """Relative value of a parameter at its low, nominal and high corner files."""
    out = {}
    for c in ("low", "nom", "high"):
        nom, d = corner_param(f"parameters_{kind}_{c}.spice", name)
        out[c] = (nom + d) / nom
    return out


def resistor_tc1(model_name: str = "sky130_fd_pr__res_xhigh_po") -> float:
    """First-order TC of a poly resistor body, evaluated at its nominal sheet resistance."""
    text = (_continuous() / "models_resistors.spice").read_text()
    start = text.index(f".subckt  {model_name} ") if f".subckt  {model_name} " in text else text.index(f".subckt {model_name} ")
    body = text[start:text.index(".ends", start)]
    m = re.search(r"tc1\s*=\s*\{(-?[0-9.]+(?:e-?[0-9]+)?)-([0-9.]+(?:e-?[0-9]+)?)\*sw_(\w+)\}", body)
    if not m:
        raise KeyError(f"tc1 of {model_name} not found")
    a, b, sw = float(m.group(1)), float(m.group(2)), m.group(3)
    rs, _ = corner_param("parameters_res_nom.spice", f"sw_{sw}")
    return a - b * rs


def named_tc1(name: str) -> float:
    """A `.param tc1... = value` of models_resistors.spice (diffusion and well resistors)."""
    text = (_continuous() / "models_resistors.spice").read_text()
    m = re.search(rf"\.param\s+{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
    if not m:
        raise KeyError(name)
    return float(m.group(1))
