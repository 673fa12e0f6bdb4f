"""A cell drawn by our code: kit device placements + our own shapes + pins, emitted as
Magic Tcl. Shapes carry a tag so a copy of the cell can be edited (tests plant faults
by removing or adding shapes)."""

from __future__ import annotations

from dataclasses import dataclass, field, replace

from . import magic
from .geometry import Rect


@dataclass(frozen=True)
class Placement:
    inst: str
    params: magic.DeviceParams
    x: float
    y: float
    orient: str = "0"


@dataclass(frozen=True)
class Shape:
    layer: str  # Magic layer name: locali, metal1, metal2, via1, viali, psubdiff, ...
    rect: Rect
    tag: str = ""  # what it is for, e.g. "via:d_b:XB2"


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    rect: Rect


@dataclass(frozen=True)
class CellLayout:
    name: str
    placements: tuple[Placement, ...] = ()
    shapes: tuple[Shape, ...] = ()
    pins: tuple[Pin, ...] = ()

    def without(self, tag_prefix: str) -> "CellLayout":
        """Copy with every shape whose tag starts with `tag_prefix` removed."""
        kept = tuple(s for s in self.shapes if not s.tag.startswith(tag_prefix))
        if len(kept) == len(self.shapes):
            raise KeyError(f"no shape tagged {tag_prefix!r}")
        return replace(self, shapes=kept)

    def with_shapes(self, *shapes: Shape) -> "CellLayout":
        return replace(self, shapes=self.shapes + tuple(shapes))

    def tagged(self, tag_prefix: str) -> list[Shape]:
        return [s for s in self.shapes if s.tag.startswith(tag_prefix)]

    def draw_tcl(self) -> str:
        """Tcl that draws the cell from scratch (edit cell = self.name)."""
        parts = [magic.new_cell(self.name)]
        for p in self.placements:
            parts.append(magic.place_device(p.params, p.inst, p.x, p.y, p.orient))
        parts.append(f"load {self.name}")
        for s in self.shapes:
            parts.append(magic.paint(s.layer, s.rect))
        for i, p in enumerate(self.pins, start=1):
            parts.append(magic.pin(p.name, p.layer, p.rect, i))
        return magic.script(*parts)


@dataclass
class Netlist:
    """Schematic SPICE subcircuit written from the same parameters as the layout."""

    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)

    def text(self) -> str:
        return "\n".join(
            [f"* {self.name}: schematic written by obtau.layout", f".subckt {self.name} {' '.join(self.ports)}"]
            + self.lines + [".ends", ""]
        )
