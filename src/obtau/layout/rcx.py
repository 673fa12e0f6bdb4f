"""Resistance extraction of the whole filter: the extresist netlist made fit to simulate, and read.

    python -m obtau.layout.rcx [--netlist build/layout/obtau/obtau.rc.spice] [--no-op] [--trim CODE]

Magic's extresist (magic.extract_rc, on the GDS file read back) splits every net into sub-nodes
`<net>.t<k>` (a device terminal) and `<net>.n<k>` (inside the wire), with one resistor per tile
boundary: on the whole filter about 57k resistors on 39k nodes (most of them on vss: the p-tap
rings, the metal5 shield, the dummies' gates; then vdd), and ngspice's LU fill-in of that grows
to some 300k entries: an op took 15x the C-only netlist's time.

`reduce` makes it smaller without changing what a simulation sees at the devices: every node that
no device, port or nodeset touches is eliminated in order of fewest neighbours (the star-mesh
transform: its resistors to neighbours j, k become g_ij g_ik / sum g between them, exact at DC),
and its capacitances are handed to its neighbours in proportion to the conductances (TICER's
rule; exact where the net's own RC time constant is far below the signal's). Device terminals and
the net's pin node stay, so the series resistance from the pin to every device, the IR drop and
every coupling capacitance (moved, not dropped) remain. The nets outside `kept_nets` can be
lumped back to one node each (as in the C-only netlist): the filter's default (layout.filter).

`report` reads a netlist and gives, per net asked for, the largest series (two-point) resistance
from the net's pin node to any of its sub-nodes (a gate's far end included) and to any MOS
drain/source or resistor end on it (where DC current flows), and, from an ngspice `op` at typical (the supply
bench's bias: benches/templates/supply.spice, the block enabled), the largest drop between the
vdd pin and any vdd sub-node (vss: the largest rise). `main` writes it to rcx.json beside the netlist.
"""

from __future__ import annotations

import argparse
import heapq
import json
import re
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import magic

TOP = "obtau"
SUB = re.compile(r"^(.*)\.([tn])(\d+)$")  # extresist's sub-node names


def base(node: str) -> str:
    """The net a (sub-)node belongs to: vdd.t12 -> vdd, xxs1_v1p.n3 -> xxs1_v1p."""
    m = SUB.match(node)
    return m.group(1) if m else node


@dataclass
class Netlist:
    """A flat extracted subcircuit: its lines with the parasitic R and C taken out."""
    head: list[str]  # lines before the elements (.subckt ...)
    devices: list[str]  # X lines (and anything that is not a parasitic R or C), in order
    tail: list[str]  # .ends and after
    ports: list[str]
    res: list[tuple[str, str, float]] = field(default_factory=list)
    caps: list[tuple[str, str, float]] = field(default_factory=list)

    def device_nodes(self) -> set[str]:
        out = set()
        for line in self.devices:
            tok = line.split()
            if tok and tok[0][0] in "Xx":
                out.update(t for t in tok[1:] if "=" not in t and not t.startswith("sky130_"))
        return out

    def text(self) -> str:
        lines = list(self.head) + list(self.devices)
        lines += [f"R{k} {a} {b} {v:.6g}" for k, (a, b, v) in enumerate(self.res)]
        lines += [f"C{k} {a} {b} {v * 1e15:.6g}f" for k, (a, b, v) in enumerate(self.caps)]
        return "\n".join(lines + list(self.tail)) + "\n"


def parse(text: str, top: str = TOP) -> Netlist:
    text = re.sub(r"\n\+", " ", text)
    lines = text.splitlines()
    start = next((i for i, l in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(top)}\b", l, re.I)), None)
    if start is None:
        raise ValueError(f"no .subckt {top}")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    nl = Netlist(lines[: start + 1], [], lines[end:], magic.subckt_ports(text, top))
    for line in lines[start + 1: end]:
        tok = line.split("$", 1)[0].split()  # ext2spice appends "$ **FLOATING" to some capacitors
        if len(tok) == 4 and tok[0][0] in "Rr":
            nl.res.append((tok[1], tok[2], magic.spice_number(tok[3])))
        elif len(tok) == 4 and tok[0][0] in "Cc":
            v = magic.spice_number(tok[3])
            if v != 0.0:
                nl.caps.append((tok[1], tok[2], v))
        else:
            nl.devices.append(line)
    return nl


def reduce(text: str, keep: set[str] = frozenset(), max_degree: int = 8, lump=None, top: str = TOP) -> str:
    """The netlist with every parasitic node that no device, port, net pin node or `keep` touches
    eliminated (star-mesh transform, fewest neighbours first, while a node has at most
    `max_degree` neighbours), its capacitances handed to its neighbours by conductance.
    `lump(net)` true: that net's resistors are dropped and its sub-nodes are one node again (the
    net's name), as in the C-only netlist."""
    nl = parse(text, top)
    if lump is not None:
        def one(n: str) -> str:
            return base(n) if lump(base(n)) else n

        nl.res = [(a, b, r) for a, b, r in nl.res if not (lump(base(a)) and base(a) == base(b))]
        nl.res = [(one(a), one(b), r) for a, b, r in nl.res]
        nl.caps = [(one(a), one(b), c) for a, b, c in nl.caps]
        dev = []
        for line in nl.devices:
            tok = line.split()
            if tok and tok[0][0] in "Xx":
                line = " ".join([tok[0]] + [one(x) if "=" not in x and not x.startswith("sky130_") else x
                                            for x in tok[1:]])
            dev.append(line)
        nl.devices = dev
    fixed = nl.device_nodes() | set(nl.ports) | set(keep)
    adj: dict[str, dict[str, float]] = defaultdict(dict)
    for a, b, r in nl.res:
        if a == b:
            continue
        g = 1.0 / max(r, 1e-6)
        adj[a][b] = adj[a].get(b, 0.0) + g
        adj[b][a] = adj[b].get(a, 0.0) + g
    # a net's pin node (the name without a .t/.n suffix) stays, as do nodes with no resistor
    fixed |= {n for n in adj if not SUB.match(n)}
    cap: dict[str, dict[str, float]] = defaultdict(dict)
    for a, b, c in nl.caps:
        if a != b:
            cap[a][b] = cap[a].get(b, 0.0) + c
            cap[b][a] = cap[b].get(a, 0.0) + c
    heap = [(len(nb), n) for n, nb in adj.items() if n not in fixed]
    heapq.heapify(heap)
    gone: set[str] = set()
    while heap:
        d, i = heapq.heappop(heap)
        if i in gone or d != len(adj[i]):
            continue  # stale entry
        if d > max_degree:
            break
        nb = adj.pop(i)
        gone.add(i)
        gsum = sum(nb.values())
        js = list(nb)
        for j in js:
            del adj[j][i]
        for x, j in enumerate(js):  # star-mesh: conductance g_ij g_ik / gsum between each pair
            for k in js[x + 1:]:
                g = nb[j] * nb[k] / gsum
                adj[j][k] = adj[j].get(k, 0.0) + g
                adj[k][j] = adj[k].get(j, 0.0) + g
        for m, c in cap.pop(i, {}).items():  # capacitances to the neighbours, by conductance
            cap[m].pop(i, None)
            for j in js:
                if j == m:
                    continue  # a capacitance between two nodes of one net, now one node: shorted
                share = c * nb[j] / gsum
                cap[j][m] = cap[j].get(m, 0.0) + share
                cap[m][j] = cap[m].get(j, 0.0) + share
        for j in js:
            if j not in fixed:
                heapq.heappush(heap, (len(adj[j]), j))
    nl.res = [(a, b, 1.0 / g) for a in sorted(adj) for b, g in sorted(adj[a].items()) if a < b]
    nl.caps = [(a, b, c) for a in sorted(cap) for b, c in sorted(cap[a].items()) if a < b and c > 0.0]
    return nl.text()


def restore_caps(text: str, c_text: str, ground: str = "vss", top: str = TOP) -> str:
    """The extresist netlist `text` with its capacitors replaced by those of the netlist with C
    only of the same extraction (`c_text`: every net's capacitance to the substrate `ground` and
    to each other net, counted once), the resistors and devices as they are.

    Magic 8.3.629's extresist netlist counts the coupling twice: each sub-node carries a
    capacitance to `ground` that is the net's share (by tile area) of the sum of the net's
    coupling capacitances, while the coupling capacitors and the net's lumped substrate
    capacitance are written besides; a killed (unlabelled) net keeps only the spread copy
    (magic.extract_rc). Those spread capacitances serve here only as weights: each net's
    capacitance to `ground` is handed out over its sub-nodes in proportion to them (the pin node's
    weight is what its lumped capacitance exceeds the C-only one by; a net whose weights are all
    zero keeps it on its pin node). A coupling capacitor stays between the two nets' pin nodes, as
    ext2spice writes it (a killed net has none: its heaviest sub-node). A net of `c_text`
    named `a_..#` is the sub-nodes `a_...<k>` of the extresist netlist (the `#` dropped)."""
    nl = parse(text, top)
    conly = parse(c_text, top)
    nodes = nl.device_nodes() | set(nl.ports)
    for a, b, _ in nl.res + nl.caps:
        nodes.update((a, b))
    subs: dict[str, set[str]] = defaultdict(set)
    for n in nodes:
        if SUB.match(n):
            subs[base(n)].add(n)
    spread: dict[str, float] = defaultdict(float)  # extresist's capacitance of a node to ground
    for a, b, c in nl.caps:
        if b == ground and a != ground:
            spread[a] += c
        elif a == ground and b != ground:
            spread[b] += c
    lumped: dict[str, float] = defaultdict(float)  # the C-only netlist's capacitance to ground
    for a, b, c in conly.caps:
        if ground in (a, b) and a != b:
            lumped[b if a == ground else a] += c

    def key(net: str) -> str:
        """The extresist netlist's name of a net of the C-only netlist."""
        if net in subs or net in nodes:
            return net
        return net[:-1] if net.endswith("#") and net[:-1] in subs else net

    def weights(net: str) -> dict[str, float]:
        k = key(net)
        w = {s: spread.get(s, 0.0) for s in subs.get(k, ())}
        if k in nodes:  # the pin node: its lumped capacitance holds its own spread share
            w[k] = max(0.0, spread.get(k, 0.0) - lumped.get(net, 0.0))
        return w

    def anchor(net: str) -> str:
        k = key(net)
        if k in nodes or k not in subs:
            return k
        w = weights(net)
        return max(sorted(w), key=lambda s: w[s])

    caps: list[tuple[str, str, float]] = []
    for a, b, c in conly.caps:
        if a == b:
            continue
        if ground in (a, b):
            net = b if a == ground else a
            w = weights(net)
            total = sum(w.values())
            if total > 0.0:
                caps += [(s, ground, c * x / total) for s, x in sorted(w.items()) if x > 0.0]
            else:
                caps.append((anchor(net), ground, c))
        else:
            caps.append((anchor(a), anchor(b), c))
    nl.caps = caps
    return nl.text()


def net_caps(text: str, top: str = TOP) -> dict[tuple[str, str], float]:
    """Capacitance between each two nets (sub-nodes counted as their net, a `#` dropped from a
    name), the pair in name order; capacitors within one net left out."""
    out: dict[tuple[str, str], float] = defaultdict(float)
    for a, b, c in parse(text, top).caps:
        a, b = base(a).rstrip("#"), base(b).rstrip("#")
        if a != b:
            out[(a, b) if a < b else (b, a)] += c
    return dict(out)


def net_totals(pairs: dict[tuple[str, str], float]) -> dict[str, float]:
    """Each net's total capacitance (to every other net and to the substrate) from net_caps."""
    out: dict[str, float] = defaultdict(float)
    for (a, b), c in pairs.items():
        out[a] += c
        out[b] += c
    return dict(out)


def cap_mismatches(text: str, reference: str, tol: float = 0.05, floor: float = 1e-15,
                   top: str = TOP) -> list[str]:
    """Where the capacitances of `text` differ from those of `reference` (another extraction of
    the same layout, e.g. obtau.pex.spice), one line each: a net named in both whose total
    capacitance, or whose capacitance to another net named in both (vss included), differs by
    more than `tol` of its total in `reference` (nets below `floor` in total left out); and the
    sum of all capacitors, by more than `tol`. Unlabelled nets are named by their geometry, which a
    flat and a hierarchical extraction name differently: they count in the sum and in the
    totals of the nets they couple to."""
    mine, ref = net_caps(text, top), net_caps(reference, top)
    t_mine, t_ref = net_totals(mine), net_totals(ref)
    out = []
    s_mine, s_ref = sum(mine.values()), sum(ref.values())
    if abs(s_mine - s_ref) > tol * s_ref:
        out.append(f"all capacitors: {s_mine * 1e15:.1f} fF against {s_ref * 1e15:.1f} fF")
    common = sorted(n for n in set(t_mine) & set(t_ref) if t_ref[n] >= floor)
    for n in common:
        if abs(t_mine[n] - t_ref[n]) > tol * t_ref[n]:
            out.append(f"{n}: total {t_mine[n] * 1e15:.2f} fF against {t_ref[n] * 1e15:.2f} fF")
    names = set(t_mine) & set(t_ref)
    for n in common:
        for m in sorted(names - {n}):
            k = (n, m) if n < m else (m, n)
            a, b = mine.get(k, 0.0), ref.get(k, 0.0)
            if abs(a - b) > tol * t_ref[n]:
                out.append(f"{n} to {m}: {a * 1e15:.2f} fF against {b * 1e15:.2f} fF")
    return out


# ---------------------------------------------------------------- reading

@dataclass
class Counts:
    resistors: int
    caps: int  # non-zero
    nodes: int  # distinct nodes of the subcircuit (device terminals, parasitic nodes, pins)
    devices: int


def counts(text: str, top: str = TOP) -> Counts:
    nl = parse(text, top)
    nodes = nl.device_nodes() | set(nl.ports)
    for a, b, _ in nl.res + nl.caps:
        nodes.update((a, b))
    ndev = sum(1 for l in nl.devices if l.split() and l.split()[0][0] in "Xx")
    return Counts(len(nl.res), len(nl.caps), len(nodes), ndev)


def net_resistors(text: str, net: str, top: str = TOP) -> list[tuple[str, str, float]]:
    """The parasitic resistors of `net` (both ends on the net or its sub-nodes)."""
    return [(a, b, r) for a, b, r in parse(text, top).res if base(a) == net and base(b) == net]


def conducting_terminals(text: str, top: str = TOP) -> set[str]:
    """The nodes on a terminal that carries DC current: a MOS drain or source, a kit resistor's end."""
    out = set()
    for line in parse(text, top).devices:
        tok = line.split()
        if not tok or tok[0][0] not in "Xx":
            continue
        model = next((x for x in tok if x.startswith("sky130_fd_pr__")), "")
        nodes = tok[1: tok.index(model)] if model else []
        if "fet" in model and len(nodes) == 4:
            out.update((nodes[0], nodes[2]))
        elif "__res_" in model and len(nodes) >= 2:
            out.update(nodes[:2])
    return out


def series_resistance(res: list[tuple[str, str, float]], pin: str,
                      among: set[str] | None = None) -> tuple[float, str]:
    """The largest two-point resistance from `pin` to any node of the resistor network `res`
    (or to any of the nodes `among`), from the network's Laplacian with `pin` grounded:
    R_pk = (L^-1)_kk; and that node."""
    nodes = sorted({n for a, b, _ in res for n in (a, b)} - {pin})
    if not nodes or not any(pin in (a, b) for a, b, _ in res):
        return 0.0, pin
    idx = {n: k for k, n in enumerate(nodes)}
    from scipy.sparse import coo_matrix
    from scipy.sparse.linalg import splu

    rows, cols, vals = [], [], []
    for a, b, r in res:
        g = 1.0 / max(r, 1e-6)
        for x, y in ((a, b), (b, a)):
            if x in idx:
                rows.append(idx[x]); cols.append(idx[x]); vals.append(g)
                if y in idx:
                    rows.append(idx[x]); cols.append(idx[y]); vals.append(-g)
    n = len(nodes)
    lap = coo_matrix((vals, (rows, cols)), shape=(n, n)).tocsc()
    lu = splu(lap)
    diag = np.empty(n)
    for s in range(0, n, 512):
        e = min(n, s + 512)
        rhs = np.zeros((n, e - s))
        rhs[np.arange(s, e), np.arange(e - s)] = 1.0
        diag[s:e] = lu.solve(rhs)[np.arange(s, e), np.arange(e - s)]
    if among is not None:
        diag = np.where([n in among for n in nodes], diag, -np.inf)
        if not np.isfinite(diag).any():
            return 0.0, pin
    k = int(np.argmax(diag))
    return float(diag[k]), nodes[k]


def unconnected(text: str, names: list[str], top: str = TOP) -> list[str]:
    """The names among `names` that no element of the subcircuit touches."""
    nl = parse(text, top)
    seen = nl.device_nodes()
    for a, b, _ in nl.res + nl.caps:
        seen.update((a, b))
    return [n for n in names if n not in seen]


def carries_resistance(text: str, net: str, top: str = TOP) -> bool:
    """A parasitic resistor touches `net` or one of its sub-nodes."""
    return any(base(a) == net or base(b) == net for a, b, _ in parse(text, top).res)


# ---------------------------------------------------------------- IR drop

def op_voltages(netlist: Path, folder: Path, trim: int | None = None) -> dict[str, float]:
    """Every node voltage of an ngspice `op` at typical with the supply bench's bias (the block
    enabled, inputs at its common mode, the trim at `trim`, default its mid code), on `netlist`."""
    from ..benches import ngspice, suite
    from ..cells import top
    from ..signoff import corners
    from . import filter as F

    c = corners.typical()
    cond = suite.Condition("tt", f".include {corners.library(c)}", c.vdd, c.temp, trim=trim)
    run = suite.supply(folder, cond, str(Path(netlist).resolve()), top.TOP, F.pex_nodeset(), True)
    deck = run.deck.replace("\nop\n", "\nop\nset filetype=ascii\nwrite op.raw\n", 1)
    if deck == run.deck:
        raise ngspice.SimError("the supply template has no `op` line to follow")
    ngspice.run(ngspice.Run(run.name, run.folder, deck))
    return read_ascii_raw(run.folder / "op.raw")


def read_ascii_raw(path: Path) -> dict[str, float]:
    """The one point of an ngspice ascii raw file (op): vector name -> value."""
    lines = Path(path).read_text().splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    v0 = lines.index("Variables:")
    names = [lines[v0 + 1 + k].split()[1].lower() for k in range(nvar)]
    vals = " ".join(lines[lines.index("Values:") + 1:]).split()[1: 1 + nvar]
    return {n: float(x) for n, x in zip(names, vals)}


def ir_drop(volts: dict[str, float], net: str, inst: str = "xdut") -> tuple[float, str]:
    """The largest |V(pin) - V(sub-node)| over the sub-nodes of a supply net of the instance."""
    pin = volts[f"v({net})"]
    subs = {k: v for k, v in volts.items() if SUB.match(k[2:-1] if k.startswith("v(") else "")
            and base(k[2:-1]) == f"{inst}.{net}"}
    if not subs:
        return 0.0, net
    k = max(subs, key=lambda s: abs(pin - subs[s]))
    return abs(pin - subs[k]), k[2:-1]


# ---------------------------------------------------------------- report

def delay_nets() -> list[str]:
    return [f"xxs{s}_v{k}{p}" for s in (1, 2) for k in (1, 2) for p in "pn"]


OUTPUT_NETS = ["o1p", "o1n", "outp", "outn"]
BIAS_LINES = ("vbp", "vcas", "vbn", "vbs", "vdeg")  # the bias block's lines to the sections (labelled)
BIAS_NETS = list(BIAS_LINES) + ["vcm"]  # and the common-mode reference (a pin)
RAILS = ["vdd", "vss"]


def resistor_nets(text: str, top: str = TOP) -> set[str]:
    """The nets on a terminal of a kit resistor (the bias resistor, its trim chain and copies):
    their contacts and heads are in series with the resistor the bias current is set by."""
    out = set()
    for line in parse(text, top).devices:
        tok = line.split()
        if tok and tok[0][0] in "Xx" and any(x.startswith("sky130_fd_pr__res_") for x in tok):
            out.update(base(x) for x in tok[1:3])
    return out


def kept_nets(text: str, top: str = TOP) -> set[str]:
    """The nets whose resistance the simulation netlist keeps by default: the delay (integrating)
    nodes, the section outputs, the bias lines, the supply rails, and the kit resistors' nets."""
    return set(delay_nets() + OUTPUT_NETS + BIAS_NETS + RAILS) | resistor_nets(text, top)


def check(text: str, top: str = TOP) -> list[str]:
    """What is wrong with a netlist with resistance: no parasitic R or no C at all, a delay node,
    bias line or supply rail with no resistor on it or its sub-nodes (one line each)."""
    nl = parse(text, top)
    out = []
    if not nl.res:
        out.append("no parasitic resistors")
    if not nl.caps:
        out.append("no parasitic capacitors")
    with_r = {base(a) for a, b, _ in nl.res} | {base(b) for a, b, _ in nl.res}
    for kind, nets in (("delay node", delay_nets()), ("bias line", BIAS_NETS), ("supply rail", RAILS)):
        out += [f"{kind} {n} carries no resistance" for n in nets if n not in with_r]
    return out


def report(netlist: Path, folder: Path | None = None, op: bool = True, trim: int | None = None) -> dict:
    text = Path(netlist).read_text()
    nl = parse(text)
    by_net: dict[str, list] = defaultdict(list)
    for a, b, r in nl.res:
        if base(a) == base(b):
            by_net[base(a)].append((a, b, r))
    cn = counts(text)
    out: dict = {"netlist": str(netlist), "resistors": cn.resistors, "caps": cn.caps, "nodes": cn.nodes,
                 "devices": cn.devices, "series_ohm": {}}
    sd = conducting_terminals(text)
    for net in delay_nets() + OUTPUT_NETS + BIAS_NETS + RAILS:
        r, node = series_resistance(by_net.get(net, []), net)
        r_sd, node_sd = series_resistance(by_net.get(net, []), net, sd)
        out["series_ohm"][net] = {"max": round(r, 2), "at": node, "max_to_drain_source": round(r_sd, 2),
                                  "at_drain_source": node_sd, "resistors": len(by_net.get(net, []))}
    if op:
        folder = Path(folder or Path(netlist).parent / "rcx_op")
        t = time.time()
        volts = op_voltages(netlist, folder, trim)
        out["op_s"] = round(time.time() - t, 1)
        from ..cells import top
        out["op_trim_code"] = top.TRIM_MID if trim is None else trim
        out["ir_drop_mV"] = {}
        for net in RAILS:
            d, node = ir_drop(volts, net)
            out["ir_drop_mV"][net] = {"max": round(d * 1e3, 3), "at": node}
        isup = -volts.get("i(vdd)", float("nan"))
        out["supply_current_uA"] = round(isup * 1e6, 2)
    return out


def resistor_connections(text: str, top: str = TOP) -> list[float]:
    """The resistance (ohm) of every net that joins exactly two kit resistor terminals, one of them an
    n-diffusion resistor's (a connection of the bias resistor's segments), from the parasitic resistors on
    that net (series_resistance between the two): the figure cells.top.R_HEAD_EST estimates before layout."""
    nl = parse(text, top)
    ends: dict[str, list[tuple[str, str]]] = defaultdict(list)
    for line in nl.devices:
        tok = line.split()
        model = next((t for t in tok if t.startswith("sky130_fd_pr__")), "")
        if "res_" in model or "fet" in model:
            for n in (tok[1:3] if "res_" in model else [tok[1], tok[3]]):
                ends[base(n)].append((n, model))
    res: dict[str, list[tuple[str, str, float]]] = defaultdict(list)
    for a, b, r in nl.res:
        if base(a) == base(b):
            res[base(a)].append((a, b, r))
    out = []
    for net, terms in ends.items():
        if len(terms) == 2 and all("res_" in m for _, m in terms) and any("generic_nd" in m for _, m in terms):
            (n1, _), (n2, _) = terms
            if {n1, n2} <= {x for a, b, _ in res[net] for x in (a, b)}:
                out.append(series_resistance(res[net], n1, among={n2})[0])
    return out


def main(argv: list[str] | None = None) -> int:
    from . import filter as F

    ap = argparse.ArgumentParser(prog="python -m obtau.layout.rcx")
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--no-op", action="store_true")
    ap.add_argument("--trim", type=int, default=None, help="trim code of the op (default: the mid code)")
    a = ap.parse_args(argv)
    netlist = a.netlist or F.default_out() / f"{TOP}.rc.spice"
    rep = report(netlist, op=not a.no_op, trim=a.trim)
    out = Path(netlist).parent / "rcx.json"
    out.write_text(json.dumps(rep, indent=1))
    print(json.dumps(rep, indent=1))
    print(f"written to {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
