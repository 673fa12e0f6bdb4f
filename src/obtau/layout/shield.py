"""Grounded metal5 shield over the delay nodes.

The shield covers every routing shape of the delay nets (metal2 stubs, metal3 tracks,
metal4 columns, the capacitor arrays of those nets). It is drawn on a 1.6 um raster
(metal5 minimum width and spacing): raster cells touched by a covered rectangle are
filled, diagonal-only neighbours get a filler cell, so filled regions are either joined
or >= 1.6 um apart. Every filled region is tied to the vss column with via4s (a strip
to the column is added for a region that does not reach it).
"""

from __future__ import annotations

import math
from dataclasses import dataclass

from .cell import Shape
from .geometry import Rect, snap

CELL = 1.6
VIA4 = 1.18


@dataclass
class Shield:
    cells: set[tuple[int, int]]
    origin: tuple[float, float]
    shapes: list[Shape]
    covered: list[tuple[str, Rect]]  # what it was asked to cover
    untied: int = 0  # connected metal5 regions without a via4 (must be 0)

    def cell_rect(self, i: int, j: int) -> Rect:
        x0, y0 = self.origin
        return Rect(x0 + i * CELL, y0 + j * CELL, x0 + (i + 1) * CELL, y0 + (j + 1) * CELL)

    def covers(self, r: Rect) -> bool:
        x0, y0 = self.origin
        i1, i2 = math.floor((r.x1 - x0) / CELL), math.ceil((r.x2 - x0) / CELL)
        j1, j2 = math.floor((r.y1 - y0) / CELL), math.ceil((r.y2 - y0) / CELL)
        return all((i, j) in self.cells for i in range(i1, i2) for j in range(j1, j2))


def build(targets: list[tuple[str, Rect]], vss_col: Rect, origin: tuple[float, float],
          margin: float = 0.4) -> Shield:
    x0, y0 = origin
    cells: set[tuple[int, int]] = set()

    def add(r: Rect) -> None:
        i1, i2 = math.floor((r.x1 - x0) / CELL), math.ceil((r.x2 - x0) / CELL)
        j1, j2 = math.floor((r.y1 - y0) / CELL), math.ceil((r.y2 - y0) / CELL)
        for i in range(i1, i2):
            for j in range(j1, j2):
                cells.add((i, j))

    for _, r in targets:
        add(r.grown(margin))
    col_i = math.ceil((vss_col.x1 - x0) / CELL - 1e-9)
    if x0 + (col_i + 1) * CELL > vss_col.x2 + 1e-9:
        raise ValueError("vss column too narrow for a shield raster cell")

    # tie every region to the vss column
    for comp in components(cells):
        if any(i == col_i for i, _ in comp):
            continue
        i, j = min(comp, key=lambda c: abs(c[0] - col_i))
        step = 1 if col_i > i else -1
        for k in range(i, col_i + step, step):
            cells.add((k, j))
    # diagonal-only neighbours: fill a corner cell
    changed = True
    while changed:
        changed = False
        for (i, j) in list(cells):
            for di, dj in ((1, 1), (1, -1)):
                d = (i + di, j + dj)
                if d in cells and (i + di, j) not in cells and (i, j + dj) not in cells:
                    cells.add((i + di, j))
                    changed = True
    # 1-cell gaps are 1.6 um: fine. Merge runs per raster row into rectangles
    shapes: list[Shape] = []
    last_via = [-10**9]
    for j in sorted({c[1] for c in cells}):
        xs = sorted(i for i, jj in cells if jj == j)
        start = prev = xs[0]
        for i in xs[1:] + [None]:
            if i is not None and i == prev + 1:
                prev = i
                continue
            shapes.append(Shape("metal5", Rect(x0 + start * CELL, y0 + j * CELL, x0 + (prev + 1) * CELL,
                                               y0 + (j + 1) * CELL), "shield"))
            if start <= col_i <= prev and j - last_via[0] >= 2:
                # a via4 on every other raster row over the column: each region that
                # reaches the column gets at least one (via4 spacing 0.8 < 2 rows)
                cx = snap(x0 + (col_i + 0.5) * CELL)
                cy = snap(y0 + (j + 0.5) * CELL)
                if vss_col.y1 + 0.8 < cy < vss_col.y2 - 0.8:
                    shapes.append(Shape("via4", Rect.centered(cx, cy, VIA4, VIA4), "shield:via4"))
                    last_via[0] = j
            if i is not None:
                start = prev = i
    sh = Shield(cells, origin, shapes, targets)
    sh.untied = _untied(cells, shapes, origin)
    return sh


def components(cells: set[tuple[int, int]]) -> list[set[tuple[int, int]]]:
    """The 4-connected regions of a set of raster cells."""
    left, out = set(cells), []
    while left:
        seed = left.pop()
        comp, stack = {seed}, [seed]
        while stack:
            i, j = stack.pop()
            for nb in ((i + 1, j), (i - 1, j), (i, j + 1), (i, j - 1)):
                if nb in left:
                    left.remove(nb)
                    comp.add(nb)
                    stack.append(nb)
        out.append(comp)
    return out


def _untied(cells: set[tuple[int, int]], shapes: list[Shape], origin: tuple[float, float]) -> int:
    """Connected regions of raster cells that hold no via4."""
    x0, y0 = origin
    vias = {(math.floor((s.rect.cx - x0) / CELL), math.floor((s.rect.cy - y0) / CELL))
            for s in shapes if s.layer == "via4"}
    return sum(not (comp & vias) for comp in components(cells))
