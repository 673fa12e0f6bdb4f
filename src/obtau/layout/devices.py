"""Terminal geometry of a kit-generated MOS cell, read from the .mag the generator wrote.

Our routing lands on the generator's own metal1: the source/drain strips and the
gate contact pads. Rather than hard-coding the generator's dimensions, one short Magic
run draws the device cell and its metal1 rectangles are classified here.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import magic
from .geometry import Rect, bound, merge_touching


@dataclass(frozen=True)
class MosTerminals:
    """Metal1 of a single-finger MOS cell, in cell coordinates (origin = device centre)."""

    left: Rect  # source/drain strip at x < 0 (we call it the source)
    right: Rect  # strip at x > 0 (drain)
    gate_top: Rect | None
    gate_bottom: Rect | None
    bbox: Rect  # of all drawn layers

    def mirrored(self) -> "MosTerminals":
        """The same cell placed with orientation `h` (x -> -x): strips swap sides."""
        return MosTerminals(
            left=self.right.mirrored_x(), right=self.left.mirrored_x(),
            gate_top=self.gate_top.mirrored_x() if self.gate_top else None,
            gate_bottom=self.gate_bottom.mirrored_x() if self.gate_bottom else None,
            bbox=self.bbox.mirrored_x(),
        )

    def moved(self, dx: float, dy: float) -> "MosTerminals":
        mv = lambda r: r.moved(dx, dy) if r else None  # noqa: E731
        return MosTerminals(mv(self.left), mv(self.right), mv(self.gate_top),
                            mv(self.gate_bottom), mv(self.bbox))


def mos_terminals(p: magic.DeviceParams, workdir: Path) -> MosTerminals:
    """Draw the device cell with the kit generator and classify its metal1 (nf=1 only)."""
    if not p.device.is_mos or p.nf != 1:
        raise ValueError("terminal geometry is read for single-finger MOS cells only")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for old in workdir.glob("*.mag"):
        old.unlink()
    tcl = magic.script(
        magic.make_device_cell(p),
        'puts "@@CELL $devcell"',
        "load $devcell",
        "save $devcell",
    )
    res = magic.run(tcl, workdir, name="device")
    m = re.search(r"^@@CELL (\S+)", res.log, re.M)
    if not m:
        raise magic.MagicError(f"device generation failed:\n{res.log[-2000:]}")
    rects = magic.read_mag_rects(workdir / f"{m.group(1)}.mag")
    # Magic stores metal1 as non-overlapping pieces; merge touching pieces into shapes
    shapes = merge_touching(rects.get("metal1", []))
    strips = [r for r in shapes if r.height > r.width]
    pads = [r for r in shapes if r.width >= r.height]
    left = _bound([r for r in strips if r.cx < 0])
    right = _bound([r for r in strips if r.cx > 0])
    top = _bound([r for r in pads if r.cy > 0])
    bottom = _bound([r for r in pads if r.cy < 0])
    bbox = _bound([r for layer, rs in rects.items() if layer != "checkpaint" for r in rs])
    if left is None or right is None:
        raise magic.MagicError("could not find the source/drain metal1 of the device")
    return MosTerminals(left, right, top, bottom, bbox)


def _bound(rs: list[Rect]) -> Rect | None:
    return bound(rs) if rs else None
