"""The schematic netlist (vlsirtools SPICE from Hdl21) parsed into a hierarchy, so the
layout generators read the same devices the simulator does.

    xNAME n1 n2 ... MODEL k='v' ...      (continuation lines start with '+')

A call whose model is a `.SUBCKT` of the file is a hierarchy instance; anything else is
a kit device (MOS: d g s b; resistor: a b body; MIM cap: top bottom).
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# kind of each MOS model the layout draws (netparse.Device.kind): low-Vt (LVTN implant), standard Vt
# (no LVTN: the enable/trim/start-up logic), the 3.3 V native device (HVNTM, thick oxide)
MOS_KINDS = {
    "sky130_fd_pr__nfet_01v8_lvt": "nmos",
    "sky130_fd_pr__pfet_01v8_lvt": "pmos",
    "sky130_fd_pr__nfet_01v8": "nsvt",
    "sky130_fd_pr__pfet_01v8": "psvt",
    "sky130_fd_pr__nfet_03v3_nvt": "nvt",
}
MOS_MODELS = tuple(MOS_KINDS)
RES_MODELS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_generic_nd")
CAP_MODELS = ("sky130_fd_pr__cap_mim_m3_1",)


@dataclass
class Call:
    name: str  # instance name as written (lower case, with the leading x)
    nets: list[str]
    model: str
    params: dict[str, float]


@dataclass
class Subckt:
    name: str
    ports: list[str]
    calls: list[Call] = field(default_factory=list)


@dataclass(frozen=True)
class Device:
    """A kit device of the flattened design. `path`: hierarchy of instance names above it
    (e.g. ("xxs1", "xxa")); nets are flat names (top nets plain, inner ones path-joined)."""

    path: tuple[str, ...]
    name: str
    model: str
    nets: tuple[str, ...]
    w: float
    l: float
    nf: int
    m: int

    @property
    def kind(self) -> str:
        if self.model in MOS_KINDS:
            return MOS_KINDS[self.model]
        if self.model in RES_MODELS:
            return "res"
        if self.model in CAP_MODELS:
            return "cap"
        raise ValueError(f"{self.name}: model {self.model} is not a device the layout draws")

    @property
    def local(self) -> str:
        """Name without the leading x (e.g. min0a)."""
        return self.name[1:] if self.name.startswith("x") else self.name


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse(text: str) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            tok = line.split()
            cur = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and low.startswith("x"):
            body = re.sub(r"\s*=\s*", "=", line)
            tok = body.split()
            params = {}
            pos = []
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    params[k.lower()] = float(v.strip("'\""))
                else:
                    pos.append(t)
            cur.calls.append(Call(tok[0].lower(), pos[:-1], pos[-1], params))
    return subs


def flatten(subs: dict[str, Subckt], top: str) -> list[Device]:
    out: list[Device] = []

    def walk(sub: Subckt, path: tuple[str, ...], netmap: dict[str, str]) -> None:
        def net(n: str) -> str:
            if n in netmap:
                return netmap[n]
            return "/".join(path + (n,))

        for c in sub.calls:
            if c.model in subs:
                child = subs[c.model]
                walk(child, path + (c.name,), {p: net(n) for p, n in zip(child.ports, c.nets)})
            else:
                p = c.params
                out.append(Device(path, c.name, c.model, tuple(net(n) for n in c.nets),
                                  p.get("w", 0.0), p.get("l", 0.0), int(p.get("nf", 1)), int(p.get("m", 1))))

    walk(subs[top], (), {p: p for p in subs[top].ports})
    return out


def read(path: Path, top: str = "obtau") -> tuple[dict[str, Subckt], list[Device]]:
    subs = parse(Path(path).read_text())
    return subs, flatten(subs, top)
