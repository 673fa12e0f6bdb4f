"""MIM capacitor items for the row router, built from kit unit capacitors
(sky130_fd_pr__cap_mim_m3_1 with bconnect=1: metal3 bottom plate, capm, via3 to the
metal4 top plate, and a via3/metal4 strip on the bottom plate at the unit's right side).

`array_item`: a matched pair (p, n) of capacitors to a common bottom net (vss):

    * interior grid of C columns x R rows, columns interleaved p n n p p n n p ...
      (pairs of columns mirrored: common centroid along x), slots beyond the unit
      counts become dummies;
    * a ring of dummy units around it; dummies short their top plate to the bottom
      plate (metal4 bridge to the unit's bottom strip), so they are shorted capacitors
      on the bottom net;
    * one metal3 sheet under all units (the bottom net) with one via2 exit;
    * between unit rows a band with two metal4 straps: the lower one collects the p
      units of the row below (tabs up), the upper one the n units of the row above
      (tabs down); p straps run left to a metal4 bus, n straps right to another bus,
      so no strap crosses another;
    * each bus ends above the array on a metal3 island (>= 1.34 um from any capm,
      capm.11) with via3 + via2 to a metal2 pad: the terminal stub goes up.

`pair_item`: two single units with separate bottom plates and a common top net (the
CMFB capacitors of a transconductor).
"""

from __future__ import annotations

import math

from .cell import Shape
from .geometry import Rect, snap
from .kit import Proto, bound, merge_touching
from .rows import PAD2, VIA2, VIA3, Inst, Item, Term

CAPM_M3_SPACE = 1.34
STRAP_W = 0.40


class UnitGeom:
    def __init__(self, proto: Proto):
        self.proto = proto
        self.m3 = bound(proto.layer("metal3"))
        self.capm = bound(proto.layer("mimcap", "mimcapcontact"))
        m4 = merge_touching(proto.layer("metal4"))
        self.top = max(m4, key=lambda r: r.width * r.height)
        self.bstrip = [r for r in m4 if r is not self.top][0]
        self.m4_half = max(abs(r.y1) for r in m4)


def _island(x: float, y: float, net: str) -> list[Shape]:
    tag = f"capexit:{net}"
    return [
        Shape("metal3", Rect(x - 0.2, y - 0.2, x + 0.2, y + 0.5), tag),  # min area
        Shape("via3", Rect.centered(x, y, VIA3, VIA3), tag),
        Shape("via2", Rect.centered(x, y, VIA2, VIA2), tag),
        Shape("metal2", Rect.centered(x, y, PAD2, PAD2), tag),
    ]


def column_pattern(c: int) -> str:
    return "".join("pn" if j % 2 == 0 else "np" for j in range(c // 2))


def choose_grid(count: int, ring: bool = True) -> tuple[int, int]:
    best = None
    for c in range(2, 17, 2):
        r = math.ceil(count / (c // 2))
        extra = 2 if ring else 0
        area = (c + extra) * (r + extra * 1.1)
        if best is None or area < best[0] - 1e-9:
            best = (area, c, r)
    return best[1], best[2]


def array_item(name: str, proto: Proto, p: str, n: str, count: int, bottom: str,
               ring: bool = True) -> Item:
    u = UnitGeom(proto)
    c_int, r_int = choose_grid(count, ring)
    d = 1 if ring else 0
    cols, rows = c_int + 2 * d, r_int + 2 * d
    px = u.m3.width
    band = 0.45 + STRAP_W + 0.3 + STRAP_W + 0.45  # met4.5a: 0.4 from the wide plates
    py = snap(2 * u.m4_half + band)
    pattern = column_pattern(c_int)
    # slot -> net ('p', 'n' or None = dummy); fill columns bottom-up
    used = {"p": 0, "n": 0}
    slot: dict[tuple[int, int], str | None] = {}
    for cc in range(cols):
        for rr in range(rows):
            inner = d <= cc < cols - d and d <= rr < rows - d
            if not inner:
                slot[(cc, rr)] = None
                continue
            which = pattern[cc - d]
            if used[which] < count:
                used[which] += 1
                slot[(cc, rr)] = which
            else:
                slot[(cc, rr)] = None
    assert used["p"] == count and used["n"] == count, (used, count)
    net = {"p": p, "n": n}
    insts, shapes = [], []
    xs = lambda cc: snap(cc * px)  # noqa: E731
    ys = lambda rr: snap(rr * py)  # noqa: E731
    k = 0
    dummies = 0
    units: list[tuple[str, Rect]] = []
    for (cc, rr), which in sorted(slot.items()):
        x, y = xs(cc), ys(rr)
        insts.append(Inst(proto.cell, x, y, f"{name}_u{k}"))
        k += 1
        capm = u.capm.moved(x, y)
        if which is None:
            dummies += 1
            units.append(("dummy", capm))
            top, bs = u.top.moved(x, y), u.bstrip.moved(x, y)
            shapes.append(Shape("metal4", Rect(top.x2 - 0.2, top.y1 + 1.0, bs.x1 + 0.2, top.y2 - 1.0),
                                f"capdummy:{name}"))
            continue
        units.append((net[which], capm))
    sheet = Rect(xs(0) + u.m3.x1, ys(0) + u.m3.y1, xs(cols - 1) + u.m3.x2, ys(rows - 1) + u.m3.y2)
    shapes.append(Shape("metal3", sheet, f"capsheet:{name}"))
    bus_p = snap(sheet.x1 - 0.7)
    bus_n = snap(sheet.x2 + 0.7)
    strap_y: list[float] = []
    top_tab = lambda cc, rr: u.top.moved(xs(cc), ys(rr))  # noqa: E731
    for rr in range(rows):
        x, y = 0, ys(rr)
        lower = snap(y + u.m4_half + 0.45 + STRAP_W / 2)  # band above row rr: p strap of row rr
        upper = snap(ys(rr) - u.m4_half - 0.45 - STRAP_W / 2)  # band below row rr: n strap of row rr
        p_cols = [cc for cc in range(cols) if slot[(cc, rr)] == "p"]
        n_cols = [cc for cc in range(cols) if slot[(cc, rr)] == "n"]
        if p_cols:
            for cc in p_cols:
                t = top_tab(cc, rr)
                shapes.append(Shape("metal4", Rect(t.cx - 0.5, t.y2 - 0.1, t.cx + 0.5, lower + STRAP_W / 2),
                                    f"captab:{p}"))
            xr = top_tab(max(p_cols), rr).cx + 0.5
            shapes.append(Shape("metal4", Rect(bus_p - STRAP_W / 2, lower - STRAP_W / 2, xr, lower + STRAP_W / 2),
                                f"capstrap:{p}"))
            strap_y.append(lower)
        if n_cols:
            for cc in n_cols:
                t = top_tab(cc, rr)
                shapes.append(Shape("metal4", Rect(t.cx - 0.5, upper - STRAP_W / 2, t.cx + 0.5, t.y1 + 0.1),
                                    f"captab:{n}"))
            xl = top_tab(min(n_cols), rr).cx - 0.5
            shapes.append(Shape("metal4", Rect(xl, upper - STRAP_W / 2, bus_n + STRAP_W / 2, upper + STRAP_W / 2),
                                f"capstrap:{n}"))
            strap_y.append(upper)
    capm_top = ys(rows - 1) + u.capm.y2
    y_isl = snap(max(capm_top + CAPM_M3_SPACE, sheet.y2 + 0.3) + 0.25)
    ylo = min(strap_y) - STRAP_W / 2
    for bx, nn in ((bus_p, p), (bus_n, n)):
        shapes.append(Shape("metal4", Rect(bx - STRAP_W / 2, ylo, bx + STRAP_W / 2, y_isl + 0.2), f"capbus:{nn}"))
        shapes += _island(bx, y_isl, nn)
    # bottom net: via2 on the sheet in the top-right unit's bottom-strip margin
    xv = snap(xs(cols - 1) + u.capm.x2 + 0.1 + VIA2 / 2 + 0.1)
    yv = snap(ys(rows - 1) + u.capm.y2 - 1.0)
    shapes += [Shape("via2", Rect.centered(xv, yv, VIA2, VIA2), f"capexit:{bottom}"),
               Shape("metal2", Rect.centered(xv, yv, PAD2, PAD2), f"capexit:{bottom}")]
    terms = [Term(p, bus_p, y_isl, True), Term(n, bus_n, y_isl, True), Term(bottom, xv, yv, True)]
    # keep the channel tracks below >= capm.11 from the capm
    bbox = Rect(bus_p - 0.6, sheet.y1 - 1.2, bus_n + 0.6, y_isl + 0.7)
    info = {"array": True, "p": p, "n": n, "count": count, "grid": (cols, rows), "interior": (c_int, r_int),
            "ring": ring, "dummies": dummies, "units": units, "sheet": sheet, "unit_w": proto.cell.args[0][1],
            "unit_l": proto.cell.args[1][1]}
    return Item(name, "cap", insts, shapes, terms, bbox, info)


def pair_item(name: str, proto: Proto, top: str, bot_a: str, bot_b: str) -> Item:
    """Two units side by side: (top, bot_a) and (top, bot_b); bottoms exit down, tops up."""
    u = UnitGeom(proto)
    px = snap(u.m3.width + CAPM_M3_SPACE - 0.2 + 0.3)
    insts, shapes, terms = [], [], []
    y_isl = snap(u.capm.y2 + CAPM_M3_SPACE + 0.25)
    for k, bot in enumerate((bot_a, bot_b)):
        x = snap(k * px)
        insts.append(Inst(proto.cell, x, 0.0, f"{name}_u{k}"))
        t = u.top.moved(x, 0)
        shapes.append(Shape("metal4", Rect(t.cx - 0.5, t.y2 - 0.1, t.cx + 0.5, y_isl + 0.2), f"captab:{top}"))
        shapes += _island(t.cx, y_isl, top)
        terms.append(Term(top, t.cx, y_isl, True))
        xv = snap(x + u.capm.x2 + 0.1 + VIA2 / 2 + 0.1)
        yv = snap(u.capm.y1 + 0.5)
        shapes += [Shape("via2", Rect.centered(xv, yv, VIA2, VIA2), f"capexit:{bot}"),
                   Shape("metal2", Rect.centered(xv, yv, PAD2, PAD2), f"capexit:{bot}")]
        terms.append(Term(bot, xv, yv, False))
    bbox = Rect(u.m3.x1, u.capm.y1 - 1.4, px + u.m3.x2, y_isl + 0.7)
    return Item(name, "cap", insts, shapes, terms, bbox, {"cappair": True})
