"""Correct-by-construction row/channel router.

Devices ("items") are placed left to right in rows. Every terminal of an item starts a
vertical metal2 stub of its own (0.14 um wide) at a via1 the item provides, and runs
UP (gates, resistor heads) or DOWN (sources/drains, taps) into the routing channel
above/below the row. A channel holds one horizontal metal3 track per net and
direction group:

    channel between row i (below) and row i+1 (above):
        lower tracks: nets of the UP stubs of row i      (stubs stop at their track)
        upper tracks: nets of the DOWN stubs of row i+1  (stubs stop at their track)

so an up stub and a down stub never share a y range, and stubs of one direction have
distinct x (checked). A via2 is drawn only where a stub meets the track of its own net.
A net with tracks in more than one channel (or a pin) gets a vertical metal4 column in
the spine right of all blocks; its tracks run right to the column and a via3 joins them
where they cross it, so again vias occur only on own-net crossings. Columns are shared
by nets whose y spans do not overlap (interval colouring).

Blocks (a list of rows) are stacked bottom to top; a block may have a p-tap guard ring
(psubdiff/li/metal1, tied to vss with a via1/via2 stack where a vss track crosses its
right side). Rows with pMOS get one nwell over the row and an n-tap item tied to vdd.
"""

from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field, replace

from .cell import Pin, Shape
from .geometry import Rect, snap
from .kit import KitCell, Proto, merge_touching

STUB_W = 0.14
VIA1 = 0.26
PAD1 = (0.26, 0.32)  # met1/met2 pad around via1 (x, y)
VIA2 = 0.28
PAD2 = 0.37  # met2 around via2
VIA3 = 0.32
TRACK_W = 0.40  # metal3 track
TRACK_PITCH = 0.70
COL_W = 0.40  # metal4 column
COL_PITCH = 0.70
POWER_COL_W = 3.4  # vss: holds the shield's via4 raster
VDD_COL_W = 2.0
ITEM_GAP = 0.60
ROW_MARGIN = 0.30
MIN_STUB_DX = 0.40
NVT_GAP = 1.6
# MOS kinds of the items (netparse.MOS_KINDS): low-Vt nmos/pmos carry the LVTN implant, the
# standard-Vt nsvt/psvt none.  Magic grows LVTN 0.18 um around an LVT gate; lvtn.3a/3b want
# 0.36/0.415 um from it to a standard-Vt FET.  A gate lies >= 0.29 um inside its cell's
# diffusion on both sides, so ITEM_GAP (0.6 um between cell outlines) keeps both rules with
# margin (tests/test_layout.py draws LVT/SVT neighbours at ITEM_GAP through both decks).
MOS_KINDS = ("nmos", "pmos", "nsvt", "psvt", "nvt")
WELL_KINDS = ("pmos", "psvt", "ntap")  # items inside an nwell
RES_GAP = 1.6  # stubs of different nets with overlapping y spans


@dataclass
class Inst:
    cell: KitCell
    x: float
    y: float
    name: str
    orient: str = "0"


@dataclass
class Term:
    net: str
    x: float
    y: float
    up: bool


@dataclass
class Item:
    name: str
    kind: str  # a MOS kind (MOS_KINDS), res, cap, tap, ntap
    insts: list[Inst] = field(default_factory=list)
    shapes: list[Shape] = field(default_factory=list)
    terms: list[Term] = field(default_factory=list)
    bbox: Rect = Rect(0, 0, 0, 0)
    info: dict = field(default_factory=dict)

    def moved(self, dx: float, dy: float) -> "Item":
        return replace(
            self,
            insts=[replace(i, x=snap(i.x + dx), y=snap(i.y + dy)) for i in self.insts],
            shapes=[Shape(s.layer, s.rect.moved(dx, dy), s.tag) for s in self.shapes],
            terms=[replace(t, x=snap(t.x + dx), y=snap(t.y + dy)) for t in self.terms],
            bbox=self.bbox.moved(dx, dy),
        )

    @property
    def well(self) -> bool:
        return self.kind in WELL_KINDS


def via1_stack(cx: float, cy: float, tag: str, m1: bool = True) -> list[Shape]:
    r = Rect.centered(cx, cy, *PAD1)
    out = [Shape("via1", Rect.centered(cx, cy, VIA1, VIA1), tag), Shape("metal2", r, tag)]
    if m1:
        out.insert(0, Shape("metal1", r, tag))
    return out


# ------------------------------------------------------------------ items

def mos_item(name: str, proto: Proto, kind: str, d: str, g: str, s: str, info: dict | None = None) -> Item:
    """A single-finger MOS from the kit generator (gate pad on top). Left strip = source,
    right strip = drain (the extraction permutes them anyway)."""
    m1 = merge_touching(proto.layer("metal1"))
    gate = max(m1, key=lambda r: r.y2)
    strips = sorted((r for r in m1 if r is not gate), key=lambda r: r.cx)
    if len(strips) != 2:
        raise ValueError(f"{proto.cell.key}: expected two source/drain strips, got {strips}")
    left, right = strips
    shapes, terms = [], []
    gy = gate.y1 + PAD1[1] / 2
    shapes += via1_stack(gate.cx, gy, f"pad:{g}")
    terms.append(Term(g, gate.cx, gy, True))
    for strip, net in ((left, s), (right, d)):
        y = strip.y1 + PAD1[1] / 2
        shapes += via1_stack(strip.cx, y, f"pad:{net}")
        terms.append(Term(net, strip.cx, y, False))
    bb = proto.bbox
    bb = Rect(bb.x1, bb.y1, bb.x2, max(bb.y2, gy + PAD1[1] / 2))
    return Item(name, kind, [Inst(proto.cell, 0.0, 0.0, name)], shapes, terms, bb, info or {})


def res_item(name: str, proto: Proto, a: str, b: str, rotate: bool) -> Item:
    """Resistor: two metal1 end pads. Rotated (orientation 90, for long bodies): both
    ends side by side, both stubs go up; else the top end goes up, the bottom one down.
    The kit resistors are symmetric about both axes, so a rotation only swaps x and y."""
    rects = {k: [Rect(r.y1, r.x1, r.y2, r.x2) for r in v] for k, v in proto.rects.items()} if rotate \
        else proto.rects
    p = Proto(proto.cell, rects)
    pads = sorted(merge_touching(p.layer("metal1")), key=(lambda r: r.cx) if rotate else (lambda r: r.cy))
    if len(pads) != 2:
        raise ValueError(f"{proto.cell.key}: expected two end pads")
    shapes, terms = [], []
    for pad, net, up in ((pads[0], a, rotate), (pads[1], b, True)):
        shapes += via1_stack(pad.cx, pad.cy, f"pad:{net}")
        terms.append(Term(net, pad.cx, pad.cy, up))
    return Item(name, "res", [Inst(proto.cell, 0.0, 0.0, name, "90" if rotate else "0")], shapes, terms,
                p.bbox)


def tap_item(name: str, net: str, well: bool) -> Item:
    """Substrate (p+) or nwell (n+) tap column, tied by a down stub to `net`."""
    diff, cont = ("nsubdiff", "nsubdiffcont") if well else ("psubdiff", "psubdiffcont")
    tag = f"tap:{name}"
    shapes = [
        Shape(diff, Rect.centered(0, 0, 0.6, 1.6), tag),
        Shape(cont, Rect.centered(0, 0, 0.17, 1.2), tag),
        Shape("locali", Rect.centered(0, 0, 0.33, 1.4), tag),
        Shape("viali", Rect.centered(0, 0, 0.17, 1.2), tag),
        Shape("metal1", Rect.centered(0, 0, 0.37, 1.4), tag),
    ]
    shapes += via1_stack(0, -0.5, f"pad:{net}", m1=False)
    bb = Rect.centered(0, 0, 0.6, 1.6).grown(0.4 if well else 0.1)
    return Item(name, "ntap" if well else "tap", [], shapes, [Term(net, 0, -0.5, False)], bb)


# ------------------------------------------------------------------ blocks

@dataclass
class Block:
    name: str
    rows: list[list[Item]]
    ring: bool = True
    ring_width: float = 0.6
    ring_gap: float = 1.0
    # a p-tap strip under row 0 (the input-pair row, which has no tap items between its units),
    # from the ring's left side to the row's last dummy, tied to the ring by its locali: every
    # unit the same distance from a tap (latch-up LU.2 at any row length, and symmetric)
    pair_strip: bool = False


STRIP_W = 0.6  # psubdiff height of the pair-row strip
STRIP_GAP = 0.35  # from the row's lower edge down to the strip


@dataclass
class Track:
    net: str
    y: float
    xs: list[float]  # stub x positions
    block: str
    channel: int


@dataclass
class PlacedBlock:
    block: Block
    items: list[Item]
    tracks: list[Track]
    stubs: list[tuple[str, float, float, float]]  # net, x, y_from, y_to
    shapes: list[Shape]
    bbox: Rect  # contents (rows and channels)
    ring: Rect | None  # outer edge of the ring diffusion
    ring_mid_right: float | None = None
    rows_y: list[tuple[float, float]] = field(default_factory=list)
    ring_mid_left: float | None = None
    right_side: bool = False
    inner: dict[str, float] = field(default_factory=dict)  # net -> x of its metal4 column inside the block

    @property
    def outline(self) -> Rect:
        return self.ring if self.ring is not None else self.bbox


class RouteError(RuntimeError):
    pass


def _groups(row: list[Item], up: bool) -> list[str]:
    seen: list[str] = []
    for it in row:
        for t in it.terms:
            if t.up == up and t.net not in seen:
                seen.append(t.net)
    return seen


def _channel_height(n: int) -> float:
    return 1.2 if n == 0 else 0.55 * 2 + TRACK_PITCH * (n - 1) + 0.4


def _gap(prev_kind: str | None, it: Item) -> float:
    """Space between two neighbours of a row (0 before the first item)."""
    if prev_kind is None:
        return 0.0
    gap = ITEM_GAP
    if (prev_kind == "nvt") != (it.kind == "nvt"):
        gap = 1.5
    if (prev_kind in WELL_KINDS) != it.well:
        gap = 1.5
    if prev_kind == "nvt" and it.kind == "nvt":
        gap = NVT_GAP  # hvntm of neighbours apart (hvntm.1/.2)
    if prev_kind == "res" and it.kind == "res":
        gap = RES_GAP  # urpm of neighbouring xhigh_po apart (urpm.1a/.2)
    return gap


def row_width(row: list[Item]) -> float:
    """Width of a row as _row_x places it."""
    x, prev = 0.0, None
    for it in row:
        x = snap(x + _gap(prev, it)) + it.bbox.width
        prev = it.kind
    return x


def _row_x(row: list[Item], x0: float) -> list[Item]:
    """Items of a row placed left to right from x0 (y unchanged)."""
    x = x0
    out = []
    prev_kind = None
    for it in row:
        x += _gap(prev_kind, it)
        pit = it.moved(snap(x - it.bbox.x1), 0.0)
        x = pit.bbox.x2
        prev_kind = it.kind
        out.append(pit)
    return out


TRACK_MARGIN = 0.6  # half the free metal3 between two tracks sharing a level, + via pad


def _levels(nets: list[str], xs: dict[str, list[float]], column_nets: set[str], side: str,
            inner: dict[str, float] | None = None) -> dict[str, int]:
    """Left-edge interval packing of one channel group: nets whose x spans do not overlap
    share a level (a y). A net with a spine column runs to the spine (right for side L,
    left for side R), so its span is open on that side; a net with an inner column
    reaches that column's x."""
    inf = float("inf")
    spans = {}
    inner = inner or {}
    for n in nets:
        pts = list(xs[n]) + ([inner[n]] if n in inner else [])
        lo, hi = min(pts) - TRACK_MARGIN, max(pts) + TRACK_MARGIN
        if n in column_nets:
            if side == "L":
                hi = inf
            else:
                lo = -inf
        spans[n] = (lo, hi)
    order = sorted(nets, key=lambda n: (spans[n][0], spans[n][1]))
    ends: list[float] = []
    out = {}
    for n in order:
        lo, hi = spans[n]
        for k, e in enumerate(ends):
            if e < lo:
                ends[k] = hi
                out[n] = k
                break
        else:
            out[n] = len(ends)
            ends.append(hi)
    return out


def block_nets(block: Block) -> dict[str, int]:
    """Per net, the number of channel groups of this block it has stubs in."""
    cnt: dict[str, int] = defaultdict(int)
    rows_ = block.rows
    for i in range(len(rows_) + 1):
        g1 = _groups(rows_[i - 1], True) if i > 0 else []
        g2 = _groups(rows_[i], False) if i < len(rows_) else []
        for n in g1 + g2:
            cnt[n] += 1
    return cnt


def place_block(block: Block, x0: float, y0: float, global_nets: set[str] | None = None,
                side: str = "L") -> PlacedBlock:
    """Place rows bottom-up from (x0, y0) (lower-left of the contents). `global_nets`:
    nets that get a spine column anyway (terminals in other blocks, pins, power); with
    None every net is treated as one (one track per level, no sharing)."""
    inset = (block.ring_width + block.ring_gap) if block.ring else 0.0
    x0 += inset
    y0 += inset
    items: list[Item] = []
    tracks: list[Track] = []
    stubs: list[tuple[str, float, float, float]] = []
    shapes: list[Shape] = []
    nrows = len(block.rows)
    xrows = [_row_x(r, x0) for r in block.rows]
    if global_nets is None:
        column_nets = {t.net for r in xrows for it in r for t in it.terms}
    else:
        column_nets = set(global_nets)
    local = [n for n, c in block_nets(block).items() if c > 1 and n not in column_nets]
    inner = _inner_columns(xrows, local) if global_nets is not None else {}
    y = y0
    rows_y = []
    placed_rows: list[list[Item]] = []
    for i in range(nrows + 1):
        below = placed_rows[i - 1] if i > 0 else []
        above_row = xrows[i] if i < nrows else []
        g1 = _groups(below, True)
        g2 = _groups(above_row, False)
        xs1: dict[str, list[float]] = defaultdict(list)
        for it in below:
            for t in it.terms:
                if t.up:
                    xs1[t.net].append(t.x)
        xs2: dict[str, list[float]] = defaultdict(list)
        for it in above_row:
            for t in it.terms:
                if not t.up:
                    xs2[t.net].append(t.x)
        l1 = _levels(g1, xs1, column_nets, side, inner)
        l2 = _levels(g2, xs2, column_nets, side, inner)
        n1 = max(l1.values(), default=-1) + 1
        n2 = max(l2.values(), default=-1) + 1
        h = _channel_height(n1 + n2)
        t_up, t_dn = {}, {}
        for net in g1:
            tr = Track(net, snap(y + 0.55 + TRACK_PITCH * l1[net]), [], block.name, i)
            tracks.append(tr)
            t_up[net] = tr
        for net in g2:
            tr = Track(net, snap(y + 0.55 + TRACK_PITCH * (n1 + l2[net])), [], block.name, i)
            tracks.append(tr)
            t_dn[net] = tr
        for it in below:
            for t in it.terms:
                if t.up:
                    tr = t_up[t.net]
                    tr.xs.append(t.x)
                    stubs.append((t.net, t.x, t.y, tr.y))
        y = snap(y + h)
        if i == nrows:
            break
        row = xrows[i]
        height = max(it.bbox.height for it in row) + 2 * ROW_MARGIN
        mid = y + height / 2
        prow = [it.moved(0.0, snap(mid - it.bbox.cy)) for it in row]
        rows_y.append((y, y + height))
        # one nwell over each run of adjacent pMOS/n-tap items of the row
        runs: list[list[Rect]] = []
        prev_well = False
        for it in prow:
            if it.well:
                if not prev_well:
                    runs.append([])
                runs[-1].append(it.bbox)
            prev_well = it.well
        for k, wells in enumerate(runs):
            wr = Rect(min(r.x1 for r in wells), min(r.y1 for r in wells),
                      max(r.x2 for r in wells), max(r.y2 for r in wells))
            shapes.append(Shape("nwell", wr, f"nwell:{block.name}:{i}:{k}"))
        if i == 0 and block.pair_strip and block.ring:
            shapes += _pair_strip(block, prow, x0, y)
        placed_rows.append(prow)
        items += prow
        # down stubs of this row go to the channel below (already placed)
        for it in prow:
            for t in it.terms:
                if not t.up:
                    tr = t_dn[t.net]
                    tr.xs.append(t.x)
                    stubs.append((t.net, t.x, t.y, tr.y))
        y = snap(y + height)
    right = max(it.bbox.x2 for it in items)
    bbox = Rect(x0, y0, right, y)
    pb = PlacedBlock(block, items, tracks, stubs, shapes, bbox, None, rows_y=rows_y, inner=inner)
    _check_stubs(pb)
    if block.ring:
        outer = bbox.grown(inset)
        pb.ring = outer
        mid_r = outer.grown(-block.ring_width / 2)
        pb.ring_mid_right = mid_r.x2
        pb.ring_mid_left = mid_r.x1
        for layer, width in [("psubdiff", block.ring_width), ("psubdiffcont", 0.17), ("locali", 0.33),
                             ("viali", 0.17), ("metal1", 0.37)]:
            for k, r in enumerate(mid_r.grown(width / 2).frame(width)):
                pb.shapes.append(Shape(layer, r, f"ring:{block.name}:{layer}:{k}"))
    return pb


def _pair_strip(block: Block, row: list[Item], x0: float, y_row: float) -> list[Shape]:
    """The p-tap strip under the input-pair row (see Block.pair_strip): psubdiff with contacts
    and locali, its diffusion 0.4 um clear of the ring's, its locali run into the ring's."""
    ends = [it for it in row if it.info.get("dummy")]
    if len(ends) != 2:
        raise RouteError(f"{block.name}: row 0 is not an input-pair row (no two end dummies)")
    x_ring = x0 - block.ring_gap - block.ring_width / 2  # the ring's centre line (left side)
    x1, x2 = x0 - block.ring_gap + 0.4, ends[1].bbox.x2
    y2 = y_row - STRIP_GAP
    yc = y2 - STRIP_W / 2
    tag = f"strip:{block.name}"
    return [Shape("psubdiff", Rect(x1, y2 - STRIP_W, x2, y2), tag),
            Shape("psubdiffcont", Rect(x1 + 0.2, yc - 0.085, x2 - 0.2, yc + 0.085), tag),
            Shape("locali", Rect(x_ring, yc - 0.165, x2 - 0.1, yc + 0.165), tag)]


def _inner_columns(xrows: list[list[Item]], nets: list[str]) -> dict[str, float]:
    """A metal4 column inside the block for each net local to it that has tracks in more
    than one channel: at the x nearest the median of its terminals that keeps COL_PITCH
    from every other inner column whose channel range overlaps and stays off the items
    that carry metal4 (MIM capacitors). Metal4 crosses the rows (li to metal2) and the
    channels (metal3) freely, and the net's tracks need not run to the spine."""
    chans: dict[str, list[int]] = defaultdict(list)
    xs: dict[str, list[float]] = defaultdict(list)
    for i, r in enumerate(xrows):
        for it in r:
            for t in it.terms:
                chans[t.net].append(i + 1 if t.up else i)
                xs[t.net].append(t.x)
    allit = [it for r in xrows for it in r]
    if not allit or not nets:
        return {}
    lo = min(it.bbox.x1 for it in allit) + COL_W
    hi = max(it.bbox.x2 for it in allit) - COL_W
    keep_off = [(it.bbox.x1 - 0.8, it.bbox.x2 + 0.8) for it in allit if it.kind == "cap"]
    placed: list[tuple[float, int, int]] = []
    out: dict[str, float] = {}
    for n in sorted(nets, key=lambda n: (min(chans[n]) - max(chans[n]), n)):
        c1, c2 = min(chans[n]), max(chans[n])
        v = sorted(xs[n])
        xm = v[len(v) // 2]
        # candidates outward from the median in 50 nm steps, right before left
        cands = (snap(xm + sgn * 0.05 * k) for k in range(int((hi - lo) / 0.05) + 2) for sgn in (1, -1))
        x = next((x for x in cands if lo <= x <= hi and not any(a <= x <= b for a, b in keep_off)
                  and not any(abs(x - px) < COL_PITCH and not (c2 < p1 or p2 < c1) for px, p1, p2 in placed)),
                 None)
        if x is None:
            raise RouteError(f"no room for an inner column of {n}")
        out[n] = x
        placed.append((x, c1, c2))
    return out


def _check_stubs(pb: PlacedBlock) -> None:
    s = sorted(pb.stubs, key=lambda q: q[1])
    for i, (n1, x1, a1, b1) in enumerate(s):
        lo1, hi1 = min(a1, b1), max(a1, b1)
        for n2, x2, a2, b2 in s[i + 1:]:
            if x2 - x1 >= MIN_STUB_DX:
                break
            if n1 == n2:
                continue
            lo2, hi2 = min(a2, b2), max(a2, b2)
            if lo1 < hi2 + 0.5 and lo2 < hi1 + 0.5:
                raise RouteError(f"{pb.block.name}: stubs {n1}@{x1} and {n2}@{x2} too close")


# ------------------------------------------------------------------ chip

@dataclass
class Column:
    net: str
    x: float
    width: float
    y1: float
    y2: float


@dataclass
class Chip:
    blocks: list[PlacedBlock]
    columns: dict[str, Column]
    shapes: list[Shape]
    pins: list[Pin]
    insts: list[Inst]
    bbox: Rect
    rcolumns: dict[str, Column] = field(default_factory=dict)


TRACK_CLEAR = TRACK_W + 0.3  # two metal3 tracks closer than this in y must not overlap in x


def _colour_columns(nets: list[str], spans: dict[str, tuple[float, float]], x: float,
                    target: dict[str, "Column"]) -> float:
    """Columns for `nets` from x on, shared by nets whose y spans do not overlap
    (interval colouring); returns the x after the group."""
    col_end: list[float] = []
    base = x
    for n in nets:
        y1, y2 = spans[n]
        for k, end in enumerate(col_end):
            if end + 1.0 < y1:
                col_end[k] = y2
                break
        else:
            k = len(col_end)
            col_end.append(y2)
        target[n] = Column(n, snap(base + COL_PITCH * k + COL_W / 2), COL_W, y1, y2)
    return base + COL_PITCH * len(col_end) + 0.6


def _precedence(nets: list[str], left: dict[str, list[Track]], right: dict[str, list[Track]]) -> dict[str, set[str]]:
    """a -> b when a track of a from the left and a track of b from the right lie within
    TRACK_CLEAR in y: a's column must then be left of b's, so that the two tracks, which
    run towards each other, end before they meet."""
    after: dict[str, set[str]] = {n: set() for n in nets}
    for a in nets:
        ya = [t.y for t in left[a]]
        for b in nets:
            if a != b and any(abs(y - t.y) < TRACK_CLEAR for t in right[b] for y in ya):
                after[a].add(b)
    return after


def _central_order(nets: list[str], left: dict[str, list[Track]], right: dict[str, list[Track]]
                   ) -> tuple[list[str], set[str], dict[str, set[str]]]:
    """Nets with tracks on both sides, in an order that satisfies _precedence (a
    topological order), the nets caught in a cycle (bridged at the top instead) and the
    precedence among the ordered ones."""
    nets = list(nets)
    bridged: set[str] = set()
    while True:
        after = _precedence(nets, left, right)
        indeg = {n: 0 for n in nets}
        for a in nets:
            for b in after[a]:
                indeg[b] += 1
        order, ready = [], sorted(n for n in nets if indeg[n] == 0)
        while ready:
            a = ready.pop(0)
            order.append(a)
            for b in sorted(after[a]):
                indeg[b] -= 1
                if indeg[b] == 0:
                    ready.append(b)
        if len(order) == len(nets):
            return order, bridged, after
        stuck = [n for n in nets if n not in order]
        worst = max(stuck, key=lambda n: (len(after[n]) + sum(n in after[m] for m in stuck), n))
        nets.remove(worst)
        bridged.add(worst)


def _central_positions(order: list[str], spans: dict[str, tuple[float, float]],
                       after: dict[str, set[str]]) -> dict[str, int]:
    """Column index per central net: right of every net that must precede it, and
    sharing an index with nets whose y spans do not overlap."""
    pos: dict[str, int] = {}
    used: list[list[tuple[float, float]]] = []
    for n in order:
        k = max((pos[a] + 1 for a in pos if n in after[a]), default=0)
        y1, y2 = spans[n]
        while k < len(used) and any(not (e + 1.0 < y1 or y2 + 1.0 < s_) for s_, e in used[k]):
            k += 1
        if k == len(used):
            used.append([])
        used[k].append((y1, y2))
        pos[n] = k
    return pos


def _shift(pb: PlacedBlock, dx: float) -> PlacedBlock:
    return PlacedBlock(
        pb.block, [it.moved(dx, 0) for it in pb.items],
        [Track(t.net, t.y, [snap(x + dx) for x in t.xs], t.block, t.channel) for t in pb.tracks],
        [(n, snap(x + dx), a, b) for n, x, a, b in pb.stubs],
        [Shape(s.layer, s.rect.moved(dx, 0), s.tag) for s in pb.shapes],
        pb.bbox.moved(dx, 0), pb.ring.moved(dx, 0) if pb.ring else None,
        snap(pb.ring_mid_right + dx) if pb.ring_mid_right is not None else None,
        pb.rows_y, snap(pb.ring_mid_left + dx) if pb.ring_mid_left is not None else None, True,
        {n: snap(x + dx) for n, x in pb.inner.items()})


def spine_nets(blocks: list[Block], ports: list[str], power: tuple[str, str] = ("vdd", "vss")) -> set[str]:
    """Nets that need a spine column: terminals in more than one block, pins, power."""
    owners: dict[str, set[str]] = defaultdict(set)
    for b in blocks:
        for r in b.rows:
            for it in r:
                for t in it.terms:
                    owners[t.net].add(b.name)
    return {n for n, o in owners.items() if len(o) > 1} | set(ports) | set(power)


def assemble(left: list[Block], right: list[Block], ports: list[str],
             power: tuple[str, str] = ("vdd", "vss"), block_gap: float = 2.0) -> Chip:
    """Blocks stacked in two columns, the spine of metal4 columns between them: tracks of
    left blocks run right to their column, tracks of right blocks run left."""
    placed: list[PlacedBlock] = []
    lplaced: list[PlacedBlock] = []
    global_nets = spine_nets(left + right, ports, power)
    for side in (left, right):
        y = 0.0
        for b in side:
            pb = place_block(b, 0.0, y, global_nets, "L" if side is left else "R")
            (lplaced if side is left else placed).append(pb)
            y = pb.outline.y2 + block_gap

    # two column groups: L serves the left blocks (tracks come from the left), R the
    # right blocks (tracks come from the right), so no track of one side enters the
    # other's group. A net with columns in both groups gets a metal3 bridge above all
    # blocks (band at the top; it crosses only metal4 columns).
    spine_x = (max(pb.outline.x2 for pb in lplaced) if lplaced else 0.0) + 2.0
    allp = lplaced + placed
    ylo = min(pb.outline.y1 for pb in allp)
    yhi = max(pb.outline.y2 for pb in allp)
    columns: dict[str, Column] = {}
    rcolumns: dict[str, Column] = {}
    x = spine_x
    side_tracks = [[t for pb in lplaced for t in pb.tracks], [t for pb in placed for t in pb.tracks]]
    nets_in_side = [set(t.net for t in ts) for ts in side_tracks]
    for p in ports:
        if not any(p in ns for ns in nets_in_side):
            raise RouteError(f"port {p} has no terminal in the layout")
    by_side: list[dict[str, list[Track]]] = []
    need_side: list[list[str]] = []
    for side, ts in enumerate(side_tracks):
        by_net: dict[str, list[Track]] = defaultdict(list)
        for t in ts:
            by_net[t.net].append(t)
        other = nets_in_side[1 - side]
        by_side.append(by_net)
        inner = {n for pb in (lplaced if side == 0 else placed) for n in pb.inner}
        need_side.append([n for n, tt in by_net.items()
                          if n not in inner and (len(tt) > 1 or n in ports or n in power or n in other)])
    both = [n for n in need_side[0] if n in need_side[1] and n not in power]
    central, bridged, after = _central_order(both, by_side[0], by_side[1])
    for side in (0, 1):
        by_net, need = by_side[side], need_side[side]
        spans = {n: (min(t.y for t in by_net[n]) - 0.3, max(t.y for t in by_net[n]) + 0.3) for n in need}
        for n in need:
            if n in bridged or n in power:  # bridged at the top: run the column up to the band
                spans[n] = (spans[n][0], yhi + 0.3)
        n_power = [n for n in power if n in need]
        sig = sorted((n for n in need if n not in power and n not in central), key=lambda n: spans[n][0])
        target = columns if side == 0 else rcolumns
        def power_columns(x: float) -> float:
            for n in n_power:
                pw = POWER_COL_W if n == power[1] else VDD_COL_W
                target[n] = Column(n, snap(x + pw / 2), pw, ylo, yhi + 0.3)
                x += pw + 1.0
            return x

        if side == 1:  # power columns first (nearest the central group)
            x = power_columns(x)
        x = _colour_columns(sig, spans, x, target)
        if side == 0:
            x = power_columns(x)
            # the central group: one column serves a net's tracks from both sides
            cspans = {n: (min(t.y for s_ in (0, 1) for t in by_side[s_][n]) - 0.3,
                          max(t.y for s_ in (0, 1) for t in by_side[s_][n]) + 0.3) for n in central}
            pos = _central_positions(central, cspans, after)
            for n in central:
                c = Column(n, snap(x + COL_PITCH * pos[n] + COL_W / 2), COL_W, *cspans[n])
                columns[n] = rcolumns[n] = c
            x += COL_PITCH * (max(pos.values(), default=-1) + 1) + (0.6 if central else 0.0)
    spine_end = x + 1.0
    if placed:
        dx = snap(spine_end - min(pb.outline.x1 for pb in placed))
        placed = [_shift(pb, dx) for pb in placed]
    allp = lplaced + placed
    bridge: list[Shape] = []
    yb = yhi + 1.0
    for n in list(columns):
        if n not in rcolumns or columns[n] is rcolumns[n]:
            continue
        a, b = columns[n], rcolumns[n]
        w = 2.0 if n in power else TRACK_W
        yb += w / 2
        a.y2 = b.y2 = yb + w / 2
        bridge.append(Shape("metal3", Rect(a.x - a.width / 2, yb - w / 2, b.x + b.width / 2, yb + w / 2),
                            f"bridge:{n}"))
        for c in (a, b):
            for k in range(max(1, int(c.width // 0.8))):
                vx = c.x - c.width / 2 + 0.4 + 0.8 * k if c.width > 1 else c.x
                bridge.append(Shape("via3", Rect.centered(vx, yb, VIA3, VIA3), f"via3:{n}"))
        yb += w / 2 + 0.5
    yhi_all = yb

    shapes: list[Shape] = []
    insts: list[Inst] = []
    for pb in allp:
        shapes += pb.shapes
        for it in pb.items:
            shapes += it.shapes
            insts += it.insts
    col_vias: dict[int, list[float]] = defaultdict(list)
    for pb in allp:
        for t in pb.tracks:
            x1 = min(t.xs) - PAD2 / 2 - 0.05
            x2 = max(t.xs) + PAD2 / 2 + 0.05
            if x2 - x1 < 0.7:  # metal3 minimum area
                x1, x2 = (x1 + x2) / 2 - 0.35, (x1 + x2) / 2 + 0.35
            cols_side = rcolumns if pb.right_side else columns
            if t.net in pb.inner:
                xc = pb.inner[t.net]
                x1, x2 = min(x1, xc - COL_W / 2), max(x2, xc + COL_W / 2)
                shapes.append(Shape("via3", Rect.centered(xc, t.y, VIA3, VIA3), f"via3:{t.net}"))
            elif t.net in cols_side:
                c = cols_side[t.net]
                if pb.right_side:
                    x1 = c.x - c.width / 2
                else:
                    x2 = c.x + c.width / 2
                # a central column's tracks from the two sides closer than TRACK_CLEAR share
                # one via3 (the notch fill below joins their metal3; two cuts would be too close)
                if not any(0 < abs(t.y - y) < TRACK_CLEAR for y in col_vias[id(c)]):
                    col_vias[id(c)].append(t.y)
                    shapes.append(Shape("via3", Rect.centered(c.x, t.y, VIA3, VIA3), f"via3:{t.net}"))
            shapes.append(Shape("metal3", Rect(x1, t.y - TRACK_W / 2, x2, t.y + TRACK_W / 2),
                                f"track:{t.net}:{pb.block.name}:{t.channel}"))
            xs = sorted(set(t.xs))
            for x in xs:
                shapes.append(Shape("via2", Rect.centered(x, t.y, VIA2, VIA2), f"via2:{t.net}"))
                shapes.append(Shape("metal2", Rect.centered(x, t.y, PAD2, PAD2), f"via2:{t.net}"))
            for a, b in zip(xs, xs[1:]):
                if b - a < PAD2 + 0.3 and not any(
                        a < sx < b and min(f, to) - 0.3 <= t.y <= max(f, to) + 0.3
                        for n, sx, f, to in pb.stubs if n != t.net):
                    shapes.append(Shape("metal2", Rect(a, t.y - PAD2 / 2, b, t.y + PAD2 / 2), f"via2:{t.net}"))
            if t.net == power[1] and pb.ring_mid_right is not None:
                xr = pb.ring_mid_left if pb.right_side else pb.ring_mid_right
                sgn = -1 if pb.right_side else 1
                shapes += [Shape("via1", Rect.centered(xr, t.y, VIA1, VIA1), "ringtie"),
                           Shape("metal2", Rect(xr - 0.2 * sgn, t.y - PAD2 / 2, xr + 0.8 * sgn, t.y + PAD2 / 2),
                                 "ringtie"),
                           Shape("via2", Rect.centered(xr + 0.5 * sgn, t.y, VIA2, VIA2), "ringtie")]
        for net, xc in pb.inner.items():
            ys = [t.y for t in pb.tracks if t.net == net]
            shapes.append(Shape("metal4", Rect(xc - COL_W / 2, min(ys) - 0.3, xc + COL_W / 2, max(ys) + 0.3),
                                f"col:{net}"))
        for net, x, yf, yt in pb.stubs:
            shapes.append(Shape("metal2", Rect(x - STUB_W / 2, min(yf, yt), x + STUB_W / 2, max(yf, yt)),
                                f"stub:{net}"))
    shapes += bridge
    # a central net's tracks from the two sides may end on its column closer in y than the
    # metal3 spacing: fill the notch between them on the column
    for n, c in columns.items():
        if rcolumns.get(n) is not c:
            continue
        ys = sorted(t.y for pb in allp for t in pb.tracks if t.net == n)
        for a, b in zip(ys, ys[1:]):
            if 0 < b - a < TRACK_CLEAR:
                shapes.append(Shape("metal3", Rect(c.x - c.width / 2, a, c.x + c.width / 2, b), f"track:{n}:notch"))
    for c in list(columns.values()) + [c for n, c in rcolumns.items() if columns.get(n) is not c]:
        shapes.append(Shape("metal4", Rect(c.x - c.width / 2, c.y1, c.x + c.width / 2, c.y2), f"col:{c.net}"))
    pins = []
    for p in ports:
        c = columns.get(p) or rcolumns[p]
        pins.append(Pin(p, "metal4", Rect(c.x - c.width / 2, c.y1, c.x + c.width / 2, c.y2)))
    xs_ = [pb.outline.x1 for pb in allp] + [pb.outline.x2 for pb in allp] + \
        [c.x + c.width / 2 for c in list(columns.values()) + list(rcolumns.values())]
    bbox = Rect(min(xs_), ylo, max(xs_), max(yhi, yhi_all))
    return Chip(allp, columns, shapes, pins, insts, bbox, rcolumns)


def chip_tcl(chip: Chip, name: str, extra_shapes: list[Shape] = ()) -> str:
    """Magic Tcl that draws the chip as cell `name` (kit cells generated once each)."""
    from . import magic

    out = [magic.new_cell(name)]
    cells = {i.cell.key: i.cell for i in chip.insts}
    for c in cells.values():
        out.append(c.tcl())
    out.append(f"load {name}")
    for i in chip.insts:
        out.append(f"getcell $kit({i.cell.key}) child 0 0 parent {i.x:.3f}um {i.y:.3f}um {i.orient}")
        out.append(f"identify {i.name}")
    for s in list(chip.shapes) + list(extra_shapes):
        r = s.rect
        if r.width <= 0 or r.height <= 0:
            continue
        out.append(f"box {r.x1:.3f}um {r.y1:.3f}um {r.x2:.3f}um {r.y2:.3f}um")
        out.append(f"paint {s.layer}")
    for k, p in enumerate(chip.pins, start=1):
        use = {"vdd": "power", "vss": "ground"}.get(p.name, "signal")
        out.append(magic.pin(p.name, p.layer, p.rect, k, use=use).rstrip())
    return "\n".join(out) + "\n"
