"""Floorplan of the whole filter, derived from the schematic netlist.

Hierarchy read from the SPICE (netparse): top `obtau` = bias + two sections; a section
= transconductors xa, xb, xc (GmCell) + integrating capacitors c1p/c1n, c2p/c2n. Blocks,
bottom to top (one column; the spine of metal4 columns is at the right):

    bias (p-tap ring) | s1.xa | s1.xb | s1.xc (rings) | s1 capacitors | s2.xa ... | s2 caps

Inside a transconductor block:
    row 0   the input pairs, common centroid with end dummies:
            D  A0 B0 B0 A0  A1 B1 B1 A1 ...  D   (every input device is m = 2 n
            parallel halves in the schematic, n units of two; one A B B A group per unit)
    rows    other nMOS (and the 3.3 V nvt devices at the row end), a substrate tap first
    rows    pMOS, an n-tap first, one nwell per row; the CMFB capacitor pair at the end

MOS wider than SPLIT_W are drawn as parallel fingers (w/k each); m>1 devices as m
instances. Every dummy is recorded: the LVS schematic is the netlist plus these
(all terminals on vss).
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from ..cells.devices import fingers  # the split the schematic's junction estimate and widths assume
from . import kit, mim, netparse, rows
from .geometry import snap
from .rows import Block, Item

TAP_REACH = 13.0  # latch-up: every diffusion within 15 um of a tap of its kind
ROW_W = 190.0
GND = "vss"
VDD = "vdd"


@dataclass
class Dummy:
    model: str
    w: float
    l: float


@dataclass
class Plan:
    blocks: list[Block]
    dummies: list[Dummy] = field(default_factory=list)
    kit_cells: list[kit.KitCell] = field(default_factory=list)
    devices: list[netparse.Device] = field(default_factory=list)
    delay_nets: list[str] = field(default_factory=list)
    gm_blocks: list[str] = field(default_factory=list)
    cap_blocks: list[str] = field(default_factory=list)
    row_w: float = ROW_W
    protos: dict = field(default_factory=dict)


def _mos_cells(d: netparse.Device, halves: bool = False) -> list[tuple[kit.KitCell, float]]:
    """(cell, w) per finger instance for one schematic device (m copies x fingers)."""
    if halves:  # an input device: its m = 2 n halves, n units of two, are the common-centroid units
        if d.m < 2 or d.m % 2:
            raise ValueError(f"{d.local}: an input device is drawn as units of two halves (m even), got m = {d.m}")
        k = 1
    else:
        k = fingers(d.w)
    w = snap(d.w / k)
    return [(kit.mos(d.model, w, d.l), w)] * (k * d.m)


def is_input(d: netparse.Device) -> bool:
    """An input device of a transconductor (min<k>a / min<k>b)."""
    loc = d.local
    return loc.startswith("min") and loc[-1] in "ab" and loc[3:-1].isdigit()


def _short(d: netparse.Device) -> str:
    return "_".join(p.lstrip("x") for p in d.path) + "_" + d.local


def needed_cells(devs: list[netparse.Device]) -> list[kit.KitCell]:
    out = []
    for d in devs:
        if d.kind in rows.MOS_KINDS:
            out += [c for c, _ in _mos_cells(d, is_input(d))]  # the pair row's dummies are the same cell
        elif d.kind == "res":
            out.append(kit.res(d.model, d.w, d.l))
        else:
            out.append(kit.mim(d.w, d.l))
    return out


def _with_taps(name: str, i: int, r: list[Item]) -> list[Item]:
    """Row `i` of a block with its taps: a substrate tap first, an n-tap at the start of
    each run of pMOS and wherever a diffusion would be further than TAP_REACH from a tap
    of its kind (latch-up)."""
    row = [rows.tap_item(f"{name}_ptap{i}", GND, False)]
    x, last_p, last_n = 0.0, 0.0, None
    prev_well = False
    for k, it in enumerate(r):
        well = it.well and it.kind != "ntap"
        if well and (not prev_well or x + it.bbox.width - last_n > TAP_REACH):
            row.append(rows.tap_item(f"{name}_ntap{i}_{k}", VDD, True))
            last_n = x
            x += 1.5
        in_pair = "pair" in it.info or (it.info.get("dummy") and it.name.endswith("dumR"))
        if not well and it.kind != "cap" and not in_pair and x + it.bbox.width - last_p > TAP_REACH:
            row.append(rows.tap_item(f"{name}_ptap{i}_{k}", GND, False))
            last_p = x
            x += 1.5
        row.append(it)
        x += it.bbox.width + rows.ITEM_GAP
        prev_well = well
    return row


def _rows_with_taps(name: str, groups: list[list[Item]], width: float) -> list[list[Item]]:
    """Pack groups of items (a group stays in one row) into rows no wider than `width`,
    measured with the taps each row gets (_with_taps) and the router's item gaps."""
    packed: list[list[Item]] = []
    cur: list[Item] = []
    for g in groups:
        if cur and rows.row_width(_with_taps(name, len(packed), cur + g)) > width:
            packed.append(cur)
            cur = []
        cur = cur + g
    if cur:
        packed.append(cur)
    return [_with_taps(name, i, r) for i, r in enumerate(packed)]


def _pack(items: list[Item], width: float) -> list[list[Item]]:
    out: list[list[Item]] = []
    cur: list[Item] = []
    x = 0.0
    for it in items:
        w = it.bbox.width + rows.ITEM_GAP
        if cur and x + w > width:
            out.append(cur)
            cur, x = [], 0.0
        cur.append(it)
        x += w
    if cur:
        out.append(cur)
    return out


def _mos_items(d: netparse.Device, P: dict[str, kit.Proto]) -> list[Item]:
    dn, g, s, _b = d.nets
    out = []
    for i, (c, _w) in enumerate(_mos_cells(d)):
        out.append(rows.mos_item(f"{_short(d)}_{i}", P[c.key], d.kind, dn, g, s, {"dev": d}))
    return out


def _mos_groups(devs: list[netparse.Device], P: dict[str, kit.Proto]) -> tuple[list[Item], list[Item], list[Item]]:
    """The MOS items of a block as (nMOS, nvt, pMOS), each sorted by height; within the nMOS
    and the pMOS the low-Vt and the standard-Vt devices stay in runs of their own (one LVTN
    edge per run, not one per device)."""
    def items(kind: str) -> list[Item]:
        out = [it for d in devs if d.kind == kind for it in _mos_items(d, P)]
        return sorted(out, key=lambda it: it.bbox.height)
    return items("nmos") + items("nsvt"), items("nvt"), items("psvt") + items("pmos")


def gm_block(name: str, devs: list[netparse.Device], P: dict[str, kit.Proto], plan: Plan) -> Block:
    pairs: dict[int, dict[str, netparse.Device]] = {}
    rest: list[netparse.Device] = []
    caps: list[netparse.Device] = []
    for d in devs:
        loc = d.local
        if is_input(d):
            pairs.setdefault(int(loc[3:-1]), {})[loc[-1]] = d
        elif d.kind == "cap":
            caps.append(d)
        else:
            rest.append(d)
    # row 0: common-centroid input pairs with end dummies
    pair_row: list[Item] = []
    first = pairs[min(pairs)]["a"]
    wd = first.w
    dcell = kit.mos(first.model, wd, first.l)
    pair_row.append(rows.mos_item(f"{name}_dumL", P[dcell.key], "nmos", GND, GND, GND, {"dummy": True}))
    for k in sorted(pairs):
        a, b = pairs[k]["a"], pairs[k]["b"]
        if a.m != b.m:
            raise ValueError(f"{a.local}/{b.local}: the two sides of a pair have {a.m} and {b.m} halves")
        # one A B B A group per unit of the pair (cells.gmcell.units)
        seq = [x for u in range(a.m // 2) for x in (("A", a, 2 * u), ("B", b, 2 * u), ("B", b, 2 * u + 1),
                                                     ("A", a, 2 * u + 1))]
        for role, d, h in seq:
            c = kit.mos(d.model, d.w, d.l)
            dn, g, s, _ = d.nets
            pair_row.append(rows.mos_item(f"{_short(d)}_h{h}", P[c.key], "nmos", dn, g, s,
                                          {"dev": d, "pair": k, "role": role}))
    pair_row.append(rows.mos_item(f"{name}_dumR", P[dcell.key], "nmos", GND, GND, GND, {"dummy": True}))
    plan.dummies += [Dummy(first.model, wd, first.l)] * 2

    n_items, nvt_items, p_items = _mos_groups(rest, P)
    extra: list[Item] = []
    if caps:
        cp = {c.local: c for c in caps}
        ccp, ccn = cp["ccp"], cp["ccn"]
        cell = kit.mim(ccp.w, ccp.l)
        extra.append(mim.pair_item(f"{name}_cc", P[cell.key], ccp.nets[0], ccp.nets[1], ccn.nets[1]))
    all_rows = _rows_with_taps(name, [pair_row] + [[it] for it in n_items + nvt_items + p_items + extra],
                               plan.row_w)
    return Block(name, all_rows, ring=True, pair_strip=True)


def bias_block(devs: list[netparse.Device], P: dict[str, kit.Proto], plan: Plan) -> Block:
    n_items, nvt_items, p_items = _mos_groups(devs, P)
    r_items = []
    for d in devs:
        if d.kind == "res":
            c = kit.res(d.model, d.w, d.l)
            for i in range(d.m):  # m parallel copies (Netgen adds parallel widths)
                r_items.append(rows.res_item(_short(d) + (f"_{i}" if d.m > 1 else ""), P[c.key],
                                             d.nets[0], d.nets[1],
                                             rotate="generic_nd" in d.model and d.l >= 4))
    r_items.sort(key=lambda it: it.bbox.height)
    out = _rows_with_taps("bias", [[it] for it in r_items + n_items + nvt_items + p_items], plan.row_w)
    return Block("bias", out, ring=True)


def cap_block(name: str, caps: list[netparse.Device], P: dict[str, kit.Proto], plan: Plan) -> Block:
    by = {c.local: c for c in caps}
    items = []
    for k in ("1", "2"):
        cp, cn = by[f"c{k}p"], by[f"c{k}n"]
        assert cp.m == cn.m and cp.w == cn.w and cp.nets[1] == cn.nets[1]
        cell = kit.mim(cp.w, cp.l)
        it = mim.array_item(f"{name}_c{k}", P[cell.key], cp.nets[0], cn.nets[0], cp.m, cp.nets[1],
                            plan.row_w)
        plan.dummies += [Dummy("sky130_fd_pr__cap_mim_m3_1", cell.args[0][1], cell.args[1][1])] * it.info["dummies"]
        items.append(it)
    return Block(name, _pack(items, plan.row_w), ring=False)


def make_plan(netlist: Path, protos_dir: Path, row_w: float = ROW_W,
              protos: dict[str, kit.Proto] | None = None) -> Plan:
    """`protos`: kit geometry from an earlier call (same netlist), to skip the Magic run."""
    subs, devs = netparse.read(netlist)
    plan = Plan([], devices=devs, row_w=row_w)
    cells = needed_cells(devs)
    P = protos if protos is not None else kit.protos(cells, protos_dir)
    plan.protos = P
    plan.kit_cells = cells
    top = subs["obtau"]
    by_path: dict[tuple[str, ...], list[netparse.Device]] = {}
    for d in devs:
        by_path.setdefault(d.path, []).append(d)
    for call in top.calls:
        child = subs[call.model]
        if child.name.lower().startswith("bias"):
            plan.blocks.append(bias_block(by_path[(call.name,)], P, plan))
            continue
        # a section: transconductors then its capacitors
        for sc in child.calls:
            path = (call.name, sc.name)
            if sc.model in subs:
                name = f"{call.name.lstrip('x')}_{sc.name.lstrip('x')}"
                plan.blocks.append(gm_block(name, by_path[path], P, plan))
                plan.gm_blocks.append(name)
        caps = [d for d in by_path[(call.name,)] if d.kind == "cap"]
        name = f"{call.name.lstrip('x')}_caps"
        plan.blocks.append(cap_block(name, caps, P, plan))
        plan.cap_blocks.append(name)
        for c in caps:
            plan.delay_nets.append(c.nets[0])
    return plan
