"""Operating conditions: the kit's FET corners composed with resistor and MIM corners.

The combined library's `ss/ff/sf/fs` sections keep resistors and MIM at nominal, so each
condition gets a small library file of its own that includes the chosen
`continuous/parameters_*` files and then the models, as the kit's own sections do.
"""

from __future__ import annotations

import itertools
from dataclasses import dataclass
from pathlib import Path

from .. import specification
from ..benches import ngspice


@dataclass(frozen=True)
class Corner:
    fet: str
    res: str
    cap: str
    vdd: float
    temp: float
    mismatch: bool = False

    @property
    def name(self) -> str:
        return f"{self.fet}/{self.res}/{self.cap}/{self.vdd:g}V/{self.temp:g}C" + ("/mm" if self.mismatch else "")

    @property
    def tag(self) -> str:
        return self.name.replace("/", "_").replace(".", "p")


MODELS = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def library(c: Corner) -> Path:
    """Write (once) and return the library file for a corner's process part."""
    cont = ngspice.pdk_lib().parent / "continuous"
    folder = ngspice.BUILD / "corners"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{c.fet}_{c.res}_{c.cap}{'_mm' if c.mismatch else ''}.spice"
    lines = [
        f"* {c.fet} FETs, {c.res} resistors, {c.cap} MIM{', mismatch on' if c.mismatch else ''}: composed from the kit",
        f".param MC_MM_SWITCH={1 if c.mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{c.fet}.spice",
        f".include {cont}/parameters_res_{c.res}.spice",
        f".include {cont}/parameters_cap_{c.cap}.spice",
    ] + [f".include {cont}/{m}.spice" for m in MODELS]
    text = "\n".join(lines) + "\n"
    if not path.exists() or path.read_text() != text:
        path.write_text(text)
    return path


def typical() -> Corner:
    c = specification.conditions()
    return Corner("tt", "nom", "nom", c["vdd_nom"], c["temp_nom"])


def matrix() -> list[Corner]:
    """Every FET x resistor x MIM corner at both supply and both temperature extremes."""
    c = specification.conditions()
    return [Corner(f, r, k, v, t) for f, r, k, v, t in itertools.product(
        c["fet_corners"], c["res_corners"], c["cap_corners"], (c["vdd_min"], c["vdd_max"]), (c["temp_min"], c["temp_max"]))]


def parse(name: str) -> Corner:
    """A corner from its name as the specification writes it: fet/res/cap/<vdd>V/<temp>C."""
    fet, res, cap, v, t = name.split("/")
    return Corner(fet, res, cap, float(v.rstrip("V")), float(t.rstrip("C")))


def ci_corners() -> list[Corner]:
    """The extreme corners CI runs (the specification names them: the worst for swing and for ripple)."""
    return [parse(n) for n in specification.load()["ci"]["corners"]]


def ci_runs() -> int:
    return int(specification.load()["ci"]["mc_runs"])


def stress_corners() -> list[Corner]:
    """The candidate-selection stress set (issue 11): the specification's [stress] corners, typical first."""
    return [typical()] + [parse(n) for n in specification.load()["stress"]["corners"]]


def stress_runs() -> int:
    return int(specification.load()["stress"]["mc_runs"])
