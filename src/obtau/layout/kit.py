"""Kit cells (Magic's sky130 device generators) and their geometry, read back from the
.mag files the generators write, for every distinct device of a design in ONE Magic run.

A `KitCell` is identified by a key (generator + arguments). `protos()` draws each key
once and returns its rectangles per layer (microns, cell coordinates: origin = device
centre, as the generators draw it).
"""

from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from . import magic
from .geometry import Rect, bound, merge_touching, snap

XHIGH_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


@dataclass(frozen=True)
class KitCell:
    generator: str  # e.g. sky130_fd_pr__nfet_01v8_lvt
    args: tuple[tuple[str, object], ...]

    @property
    def key(self) -> str:
        a = "_".join(f"{k}{v}" for k, v in self.args)
        return re.sub(r"[^A-Za-z0-9_]", "p", f"{self.generator}_{a}")

    def tcl(self, var: str = "kit") -> str:
        args = " ".join(f"{k} {v}" for k, v in self.args)
        return f"set {var}({self.key}) [magic::gencell_makecell sky130::{self.generator} {args}]"


def mos(model: str, w: float, l: float) -> KitCell:
    """Single finger, no guard ring, gate contact on top only (the router brings gates up
    and sources/drains down)."""
    return KitCell(model, (("w", snap(w)), ("l", snap(l)), ("nf", 1), ("guard", 0),
                           ("topc", 1), ("botc", 0)))


class KitWidthError(ValueError):
    """A resistor asked at a width the kit has no generator (and no model bin) for."""


def xhigh_generator(w: float) -> str:
    """The kit's xhigh_po generator for width `w` (um): only the widths the kit offers
    (XHIGH_WIDTHS); any other width is an error, never the nearest generator."""
    for kw, tag in XHIGH_WIDTHS.items():
        if abs(w - kw) < 1e-6:
            return f"sky130_fd_pr__res_xhigh_po_{tag}"
    raise KitWidthError(f"sky130_fd_pr__res_xhigh_po w={w:g} um: the kit draws xhigh_po only at "
                        f"w = {', '.join(f'{k:g}' for k in XHIGH_WIDTHS)} um; put the schematic's "
                        f"resistor at one of these widths")


def off_kit_widths(devices) -> list[str]:
    """The xhigh_po instances of a parsed netlist (netparse.Device list) at a width the kit does
    not offer, as `path/name w=...`."""
    out = []
    for d in devices:
        if d.model == "sky130_fd_pr__res_xhigh_po":
            try:
                xhigh_generator(d.w)
            except KitWidthError:
                out.append(f"{'/'.join(d.path + (d.name,))} w={d.w:g}")
    return out


def res(model: str, w: float, l: float) -> KitCell:
    if model == "sky130_fd_pr__res_xhigh_po":
        # one generator per kit width; it draws at its own width (the schematic's w, exactly)
        return KitCell(xhigh_generator(w), (("w", snap(w)), ("l", snap(l)), ("guard", 0)))
    return KitCell(model, (("w", snap(w)), ("l", snap(l)), ("guard", 0)))


def mim(w: float, l: float) -> KitCell:
    return KitCell("sky130_fd_pr__cap_mim_m3_1", (("w", round(w, 2)), ("l", round(l, 2)), ("bconnect", 1)))


@dataclass
class Proto:
    cell: KitCell
    rects: dict[str, list[Rect]]

    def layer(self, *names: str) -> list[Rect]:
        return [r for n in names for r in self.rects.get(n, [])]

    @property
    def bbox(self) -> Rect:
        rs = [r for n, v in self.rects.items() if n not in ("checkpaint",) for r in v]
        return bound(rs)


def protos(cells: list[KitCell], workdir: Path) -> dict[str, Proto]:
    """Draw every distinct cell once, read its .mag back."""
    workdir = Path(workdir)
    if workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True)
    uniq = {c.key: c for c in cells}
    lines = ["drc off", "snap internal"]
    for c in uniq.values():
        lines.append(c.tcl())
        lines.append(f'puts "@@CELL {c.key} $kit({c.key})"')
    lines.append("writeall force")
    res_ = magic.run("\n".join(lines) + "\n", workdir, name="kit")
    names = dict(re.findall(r"^@@CELL (\S+) (\S+)", res_.log, re.M))
    out = {}
    for key, c in uniq.items():
        if key not in names:
            raise magic.MagicError(f"kit cell {key} not drawn; log tail:\n{res_.log[-2000:]}")
        out[key] = Proto(c, magic.read_mag_rects(workdir / f"{names[key]}.mag"))
    return out
