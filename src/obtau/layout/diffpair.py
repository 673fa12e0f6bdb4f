"""Common-centroid nMOS differential pair, drawn by our code around kit devices.

Row of single-finger nfet_01v8_lvt cells, e.g. pattern "DABBAD" (D = dummy). Devices
in the right half are mirrored so the row is symmetric about its centre. Routing:

    metal2 buses across the row, via1 down to the devices' metal1:
        d_a  (y = +bus_dy)   drains of A          g_a  over the top gate pads of A
        s    (y = 0)         sources of A and B   g_b  under the bottom gate pads of B
        d_b  (y = -bus_dy)   drains of B
    dummies: a metal1 plate ties their source, drain and gate to the guard ring.
    guard ring: p-tap (psubdiff + contacts + li + mcon + metal1) = vss; bodies on vss.

Pins (metal2 buses, metal1 ring): d_a d_b g_a g_b s vss.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import magic
from .cell import CellLayout, Netlist, Pin, Placement, Shape
from .devices import MosTerminals, mos_terminals
from .geometry import Rect

PORTS = ["d_a", "d_b", "g_a", "g_b", "s", "vss"]

# via1 as Magic draws it (cut + enclosure) and the metal pads we put around it
VIA1 = 0.26
VIA1_PAD = 0.32  # 0.03 of metal1/metal2 beyond the via on every side
MET2_BUS = 0.32


@dataclass(frozen=True)
class DiffPairParams:
    w: float = 2.0  # um per finger
    l: float = 0.5  # um
    pattern: str = "DABBAD"
    pitch: float = 1.6  # device centre spacing, um
    device: magic.Device = magic.Device.NFET_01V8_LVT
    ring_width: float = 0.6  # p-tap diffusion width of the guard ring
    ring_gap: float = 0.7  # from the device/route extent to the ring diffusion
    name: str = "diffpair"

    def __post_init__(self) -> None:
        if set(self.pattern) - set("ABD") or self.pattern.count("A") != self.pattern.count("B"):
            raise ValueError("pattern: letters A, B, D with as many A as B")
        if self.w < 1.5:
            raise ValueError("w >= 1.5 um: three metal2 buses cross the fingers")

    @property
    def device_params(self) -> magic.DeviceParams:
        return magic.DeviceParams(self.device, w=self.w, l=self.l, nf=1, guard=False)

    @property
    def bus_dy(self) -> float:
        return VIA1_PAD + 0.23  # bus pitch: pad height + 0.23 um met2 gap


def instance_names(pattern: str) -> list[str]:
    count: dict[str, int] = {}
    out = []
    for ch in pattern:
        count[ch] = count.get(ch, 0) + 1
        out.append(f"X{ch}{count[ch]}")
    return out


def _via_stack(cx: float, cy: float, tag: str) -> list[Shape]:
    return [
        Shape("metal1", Rect.centered(cx, cy, VIA1_PAD, VIA1_PAD), tag),
        Shape("via1", Rect.centered(cx, cy, VIA1, VIA1), tag),
        Shape("metal2", Rect.centered(cx, cy, VIA1_PAD, VIA1_PAD), tag),
    ]


def layout(p: DiffPairParams, term: MosTerminals) -> CellLayout:
    """The cell, given the generator's terminal geometry (see devices.mos_terminals)."""
    n = len(p.pattern)
    names = instance_names(p.pattern)
    placements, terms = [], []
    for i, (ch, inst) in enumerate(zip(p.pattern, names)):
        x = i * p.pitch
        mirror = i >= n / 2
        placements.append(Placement(inst, p.device_params, x, 0.0, "h" if mirror else "0"))
        terms.append((ch, inst, (term.mirrored() if mirror else term).moved(x, 0.0)))

    shapes: list[Shape] = []
    bus_x: dict[str, list[float]] = {k: [] for k in ("d_a", "d_b", "s", "g_a", "g_b")}
    gate_y = {"g_a": term.gate_top.cy, "g_b": term.gate_bottom.cy}
    for ch, inst, t in terms:
        if ch == "D":
            continue
        # the source strip is the one facing away from the row centre
        src, drn = (t.left, t.right) if t.bbox.cx < (n - 1) * p.pitch / 2 else (t.right, t.left)
        d_net = f"d_{ch.lower()}"
        g_net = f"g_{ch.lower()}"
        dy = p.bus_dy if ch == "A" else -p.bus_dy
        shapes += _via_stack(drn.cx, dy, f"via:{d_net}:{inst}")
        shapes += _via_stack(src.cx, 0.0, f"via:s:{inst}")
        gate = t.gate_top if ch == "A" else t.gate_bottom
        shapes += _via_stack(gate.cx, gate_y[g_net], f"via:{g_net}:{inst}")
        bus_x[d_net].append(drn.cx)
        bus_x["s"].append(src.cx)
        bus_x[g_net].append(gate.cx)

    bus_y = {"d_a": p.bus_dy, "s": 0.0, "d_b": -p.bus_dy, **gate_y}
    buses: dict[str, Rect] = {}
    for net, xs in bus_x.items():
        r = Rect(min(xs) - VIA1_PAD / 2, bus_y[net] - MET2_BUS / 2,
                 max(xs) + VIA1_PAD / 2, bus_y[net] + MET2_BUS / 2)
        buses[net] = r
        shapes.append(Shape("metal2", r, f"bus:{net}"))

    # guard ring: outer edge of the p-tap diffusion
    extent = terms[0][2].bbox
    for _, _, t in terms:
        extent = extent.union(t.bbox)
    for r in buses.values():
        extent = extent.union(r)
    outer = extent.grown(p.ring_gap + p.ring_width)
    mid = outer.grown(-p.ring_width / 2)  # ring centre line
    ring_layers = [("psubdiff", p.ring_width), ("psubdiffcont", 0.17), ("locali", 0.33),
                   ("viali", 0.17), ("metal1", 0.37)]
    for layer, width in ring_layers:
        for k, r in enumerate(mid.grown(width / 2).frame(width)):
            shapes.append(Shape(layer, r, f"ring:{layer}:{k}"))
    ring_m1_inner_left = mid.x1 + 0.37 / 2
    ring_m1_inner_right = mid.x2 - 0.37 / 2

    # dummies: one metal1 plate over source, drain and gate pads, out to the ring
    for ch, inst, t in terms:
        if ch != "D":
            continue
        pads = t.left.union(t.right).union(t.gate_top).union(t.gate_bottom)
        if t.bbox.cx < (n - 1) * p.pitch / 2:
            plate = Rect(ring_m1_inner_left - 0.05, pads.y1, pads.x2, pads.y2)
        else:
            plate = Rect(pads.x1, pads.y1, ring_m1_inner_right + 0.05, pads.y2)
        shapes.append(Shape("metal1", plate, f"dummy:{inst}"))

    pins = [Pin(net, "metal2", r) for net, r in buses.items()]
    bottom_m1 = mid.grown(0.37 / 2).frame(0.37)[0]
    pins.append(Pin("vss", "metal1", bottom_m1))
    pins.sort(key=lambda q: PORTS.index(q.name))
    return CellLayout(p.name, tuple(placements), tuple(shapes), tuple(pins))


def schematic(p: DiffPairParams) -> Netlist:
    """Schematic netlist with the same devices (one line per finger, dummies included)."""
    net = Netlist(p.name, PORTS)
    for ch, inst in zip(p.pattern, instance_names(p.pattern)):
        if ch == "D":
            d = g = s = "vss"
        else:
            d, g, s = f"d_{ch.lower()}", f"g_{ch.lower()}", "s"
        net.lines.append(f"{inst} {d} {g} {s} vss {p.device.value} W={p.w:g} L={p.l:g} nf=1 m=1")
    return net


def build(p: DiffPairParams, workdir: Path) -> CellLayout:
    """Read the generator's terminal geometry (one short Magic run) and lay out the cell."""
    return layout(p, mos_terminals(p.device_params, Path(workdir) / "device"))
