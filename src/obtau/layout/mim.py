"""MIM capacitor items for the row router, built from kit unit capacitors
(sky130_fd_pr__cap_mim_m3_1 with bconnect=1: metal3 bottom plate, capm, via3 to the
metal4 top plate, and a via3/metal4 strip on the bottom plate at the unit's right side).

`array_item`: a matched pair (p, n) of capacitors to a common bottom net (vss):

    * C columns x R rows of units at the tightest pitch (capm 0.9 um apart in y; in x
      the unit's own bottom-contact strip sets the pitch), on one metal3 sheet (the
      bottom net) with one via2 exit;
    * interior columns interleaved p n n p p n n p ..., one dummy column at each end (no
      dummy ring); slots beyond the unit count are dummies, taken from the columns that keep
      each net's unit-weighted centre at the array's centre, and single p/n units are swapped
      between columns until both centres are as near it as they get (a column then holds p
      units at the top and n units at the bottom); dummies short their top plate to the
      unit's bottom strip;
    * the top plates of a column are joined by a metal4 bar; p columns run up to a
      metal4 strap above the array, n columns down to one below (no crossing);
    * each strap exits on a metal3 island >= capm.11 (+margin) from every capm with
      via3 + via2 to a metal2 pad: p goes up, n down into the channels.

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
CAPM_GAP = 0.9  # capm.2a 0.84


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


def choose_grid(count: int, px: float = 12.9, py: float = 11.9, max_width: float = 200.0) -> tuple[int, int]:
    """Interior columns (even: p/n pairs) and rows for `count` units per net; two dummy
    columns are added at the ends. Fewest slots within max_width, then the squarest."""
    best = None
    for c in range(2, 41, 2):
        r = math.ceil(count / (c // 2))
        w, h = (c + 2) * px, r * py + 6.0
        key = (w > max_width, (c + 2) * r, abs(h - w))
        if best is None or key < best[0]:
            best = (key, c, r)
    return best[1], best[2]


def _balance(cnt: dict[str, dict[int, int]], count: int, xc: float) -> None:
    """Swap single p and n units between columns (a p unit of column a for an n unit of column b:
    both columns keep their number of units) while that brings the unit-weighted centres of both
    nets nearer the array's centre xc (column units). With an odd number of column pairs the
    pattern alone cannot centre them (3 p and 3 n columns of 6 never share a centre)."""
    def cost() -> float:
        return sum(abs(sum(c * k for c, k in cnt[w].items()) / count - xc) for w in "pn")

    for _ in range(4 * count):
        now = cost()
        best = None
        for a in cnt["p"]:
            if not cnt["p"][a]:
                continue
            for b in cnt["n"]:
                if a == b or not cnt["n"][b]:
                    continue
                for w, k in (("p", a), ("n", b)):
                    cnt[w][k] -= 1
                cnt["p"][b] += 1
                cnt["n"][a] += 1
                c = cost()
                cnt["p"][b] -= 1
                cnt["n"][a] -= 1
                for w, k in (("p", a), ("n", b)):
                    cnt[w][k] += 1
                if c < now - 1e-9 and (best is None or c < best[0] - 1e-9):
                    best = (c, a, b)
        if best is None:
            return
        _, a, b = best
        cnt["p"][a] -= 1
        cnt["n"][b] -= 1
        cnt["p"][b] += 1
        cnt["n"][a] += 1


def array_item(name: str, proto: Proto, p: str, n: str, count: int, bottom: str,
               max_width: float = 200.0) -> Item:
    """Matched pair of capacitors: a grid of units on one metal3 sheet (the bottom net),
    columns interleaved p n n p ..., a dummy column at each end (and dummy slots where the
    interior is not full). The top plates of a column are joined by a metal4 bar; the p
    columns run up to a metal4 strap above the array, the n columns down to one below;
    dummies short their top plate to the unit's bottom strip."""
    u = UnitGeom(proto)
    c_int, r_int = choose_grid(count, u.m3.width, snap(u.capm.height + CAPM_GAP), max_width - 3.0)
    cols, rows = c_int + 2, r_int
    px = u.m3.width
    py = snap(max(u.capm.height + CAPM_GAP, 2 * u.m4_half + 0.3))
    pattern = column_pattern(c_int)
    # units per interior column: full columns, then the slots beyond the count taken off one at a
    # time from the column that leaves the net's unit-weighted centre nearest the array's centre
    # (common centroid of the units, not only of the columns)
    per = {cc: rows for cc in range(1, cols - 1)}
    xc = (cols - 1) / 2
    for w in "pn":
        mine = [cc for cc in per if pattern[cc - 1] == w]
        for _ in range(rows * len(mine) - count):
            def centre_after(cc: int) -> float:
                n_ = sum(per[k] for k in mine) - 1
                return (sum(k * per[k] for k in mine) - cc) / n_
            cc = min((k for k in mine if per[k] > 0), key=lambda k: (abs(centre_after(k) - xc), -per[k], k))
            per[cc] -= 1
    cnt = {w: {cc: (per[cc] if pattern[cc - 1] == w else 0) for cc in per} for w in "pn"}
    _balance(cnt, count, xc)
    slot: dict[tuple[int, int], str | None] = {}
    used = {"p": 0, "n": 0}
    for cc in range(cols):
        # p units at the top of a column (their bar runs up), n units at the bottom (bar down),
        # dummies between: a bar never crosses a dummy slot or a unit of the other net
        for rr in range(rows):
            which = None
            if 0 < cc < cols - 1:
                if rr >= rows - cnt["p"][cc]:
                    which = "p"
                elif rr < cnt["n"][cc]:
                    which = "n"
            slot[(cc, rr)] = which
            if which:
                used[which] += 1
    assert used["p"] == count and used["n"] == count, (used, count)
    net = {"p": p, "n": n}
    insts, shapes = [], []
    xs = lambda cc: snap(cc * px)  # noqa: E731
    ys = lambda rr: snap(rr * py)  # noqa: E731
    dummies = 0
    units: list[tuple[str, Rect]] = []
    for k, ((cc, rr), which) in enumerate(sorted(slot.items())):
        x, y = xs(cc), ys(rr)
        insts.append(Inst(proto.cell, x, y, f"{name}_u{k}"))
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
    capm_top = ys(rows - 1) + u.capm.y2
    capm_bot = u.capm.y1
    strip_top = ys(rows - 1) + u.m4_half
    y_ps = snap(max(capm_top, strip_top) + 0.35 + STRAP_W / 2)  # p strap above
    y_ns = snap(min(capm_bot, -u.m4_half) - 0.35 - STRAP_W / 2)  # n strap below
    tab = lambda cc, rr: u.top.moved(xs(cc), ys(rr))  # noqa: E731
    bar_w = min(2.0, u.top.width - 0.4)
    cols_of = {w: [cc for cc in range(1, cols - 1) if any(slot[(cc, rr)] == w for rr in range(rows))]
               for w in "pn"}
    for w, ystrap, nn in (("p", y_ps, p), ("n", y_ns, n)):
        for cc in cols_of[w]:
            rr_used = [rr for rr in range(rows) if slot[(cc, rr)] == w]
            t_lo, t_hi = tab(cc, min(rr_used)), tab(cc, max(rr_used))
            y1 = min(t_lo.y1 + 0.1, ystrap - STRAP_W / 2)
            y2 = max(t_hi.y2 - 0.1, ystrap + STRAP_W / 2)
            if w == "p":
                y1 = t_lo.y1 + 0.1
            else:
                y2 = t_hi.y2 - 0.1
            shapes.append(Shape("metal4", Rect(t_lo.cx - bar_w / 2, y1, t_lo.cx + bar_w / 2, y2), f"captab:{nn}"))
        xl, xr = tab(min(cols_of[w]), 0).cx - bar_w / 2, tab(max(cols_of[w]), 0).cx + bar_w / 2
        shapes.append(Shape("metal4", Rect(xl, ystrap - STRAP_W / 2, xr, ystrap + STRAP_W / 2), f"capstrap:{nn}"))
    # exits: metal3 islands >= capm.11 from every capm, joined to the straps by metal4 risers
    y_pi = snap(capm_top + CAPM_M3_SPACE + 0.35)
    y_ni = snap(capm_bot - CAPM_M3_SPACE - 0.65)
    xp = tab(cols_of["p"][0], 0).cx
    xn = tab(cols_of["n"][-1], 0).cx
    shapes.append(Shape("metal4", Rect(xp - STRAP_W / 2, y_ps, xp + STRAP_W / 2, y_pi + 0.2), f"capbus:{p}"))
    shapes.append(Shape("metal4", Rect(xn - STRAP_W / 2, y_ni - 0.2, xn + STRAP_W / 2, y_ns), f"capbus:{n}"))
    shapes += _island(xp, y_pi, p)
    shapes += _island(xn, y_ni, n)
    # bottom net: via2 on the sheet in the top-right unit's bottom-strip margin
    xv = snap(xs(cols - 1) + u.capm.x2 + 0.1 + VIA2 / 2 + 0.1)
    yv = snap(ys(rows - 1) + u.capm.y2 - 1.0)
    shapes += [Shape("via2", Rect.centered(xv, yv, VIA2, VIA2), f"capexit:{bottom}"),
               Shape("metal2", Rect.centered(xv, yv, PAD2, PAD2), f"capexit:{bottom}")]
    terms = [Term(p, xp, y_pi, True), Term(n, xn, y_ni, False), Term(bottom, xv, yv, True)]
    bbox = Rect(sheet.x1 - 0.8, y_ni - 0.9, sheet.x2 + 0.8, y_pi + 0.9)
    info = {"array": True, "p": p, "n": n, "count": count, "grid": (cols, rows), "interior": (c_int, r_int),
            "dummy_columns": 2, "dummies": dummies, "units": units, "sheet": sheet,
            "unit_w": proto.cell.args[0][1], "unit_l": proto.cell.args[1][1], "pattern": pattern}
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
    return Item(name, "cap", insts, shapes, terms, bbox, {"cappair": True, "top": top, "bottoms": (bot_a, bot_b)})
