"""The kit's single devices as Hdl21 external modules, sizes as plain numbers in um.

The kit sets `.option scale=1u`, so w and l are written as plain numbers; only
`m` multiplies a device in ngspice (`mult`/`mf` do not), so every device takes m.
"""

from __future__ import annotations

import math
import re

import hdl21 as h


@h.paramclass
class MosParams:
    w = h.Param(dtype=float, desc="width of one finger, um")
    l = h.Param(dtype=float, desc="length, um")
    nf = h.Param(dtype=int, desc="fingers", default=1)
    m = h.Param(dtype=int, desc="multiplier", default=1)


@h.paramclass
class MimParams:
    w = h.Param(dtype=float, desc="width, um")
    l = h.Param(dtype=float, desc="length, um")
    m = h.Param(dtype=int, desc="multiplier (parallel unit capacitors)", default=1)


@h.paramclass
class ResParams:
    w = h.Param(dtype=float, desc="width, um")
    l = h.Param(dtype=float, desc="length, um")
    m = h.Param(dtype=int, desc="multiplier", default=1)


def _mos(name: str) -> h.ExternalModule:
    return h.ExternalModule(name=name, port_list=[h.Inout(name=p) for p in ("d", "g", "s", "b")],
                            paramtype=MosParams, desc=f"kit device {name}")


NLVT = _mos("sky130_fd_pr__nfet_01v8_lvt")
PLVT = _mos("sky130_fd_pr__pfet_01v8_lvt")
NNAT = _mos("sky130_fd_pr__nfet_03v3_nvt")
NSVT = _mos("sky130_fd_pr__nfet_01v8")  # standard Vt: the logic and switches that must not leak hot
PSVT = _mos("sky130_fd_pr__pfet_01v8")
MIM = h.ExternalModule(name="sky130_fd_pr__cap_mim_m3_1", port_list=[h.Inout(name="c0"), h.Inout(name="c1")],
                       paramtype=MimParams, desc="MIM capacitor, metal3 bottom plate (c1) to capm top plate (c0)")
RXHIGH = h.ExternalModule(name="sky130_fd_pr__res_xhigh_po", port_list=[h.Inout(name=p) for p in ("r0", "r1", "sub")],
                          paramtype=ResParams, desc="xhigh_po poly resistor (bias, negative TC)")
RND = h.ExternalModule(name="sky130_fd_pr__res_generic_nd", port_list=[h.Inout(name=p) for p in ("t1", "t2", "b")],
                       paramtype=ResParams, desc="n-diffusion resistor (bias, positive TC)")

MIM_DENSITY_FF_UM2 = 2.0  # kit nominal area capacitance of cap_mim_m3_1 (sw_cap_mim_ca)


# The kit's MOS generator centres a finger on its origin, so its two diffusion edges land on the 5 nm
# manufacturing grid only when the width is a multiple of 10 nm: asked 0.545 um, Magic drew 0.54 or
# 0.55 um (the unit input halves, 0.9 % of their Gm either way, where the design holds Gm ratios by
# counting identical units), and Netgen's 1 % width tolerance passed it.  Every MOS is therefore sized
# on WIDTH_GRID, and a device the layout splits into fingers (layout.floorplan) on WIDTH_GRID per finger.
WIDTH_GRID = 0.01  # um


def drawn_width(w: float) -> float:
    """The nearest width the layout draws exactly: a multiple of WIDTH_GRID per finger (`fingers`)."""
    k = fingers(w)
    return round(k * max(1, round(w / k / WIDTH_GRID)) * WIDTH_GRID, 2)


def _sized(model: h.ExternalModule, w: float, l: float, m: int, nf: int):
    return model(MosParams(w=drawn_width(w), l=l, nf=nf, m=m))


def nlvt(w: float, l: float, m: int = 1, nf: int = 1):
    return _sized(NLVT, w, l, m, nf)


def plvt(w: float, l: float, m: int = 1, nf: int = 1):
    return _sized(PLVT, w, l, m, nf)


def nsvt(w: float, l: float, m: int = 1, nf: int = 1):
    return _sized(NSVT, w, l, m, nf)


def psvt(w: float, l: float, m: int = 1, nf: int = 1):
    return _sized(PSVT, w, l, m, nf)


def nnat(w: float, l: float, m: int = 1, nf: int = 1):
    return _sized(NNAT, w, l, m, nf)


# Source/drain junctions.  The kit's single-finger generator draws each diffusion SD_EXT
# beyond the gate, and the layout splits a device wider than SPLIT_W into ceil(w / FINGER_W)
# fingers (layout.floorplan); Magic extracts ad = as = SD_EXT * w and pd = ps = 2 (w + SD_EXT)
# per finger.  Without ad/as/pd/ps ngspice gives a MOS no junction capacitance at all, so the
# schematic carries the same estimate: the calibration then sees the drain capacitance the
# laid-out integrating nodes have.
SD_EXT = 0.29
SPLIT_W = 12.5
FINGER_W = 10.0


def fingers(w: float) -> int:
    """The fingers the layout draws a MOS of width w as: ceil(w / FINGER_W) equal ones above SPLIT_W."""
    return math.ceil(w / FINGER_W) if w > SPLIT_W else 1


def junctions(w: float, nf: int = 1) -> dict[str, float]:
    """ad/as (um^2) and pd/ps (um) of one instance of width w per finger, nf fingers."""
    k = fingers(w)
    area = SD_EXT * w * nf
    perim = (2 * w + 2 * SD_EXT * k) * nf
    return {"ad": area, "as": area, "pd": perim, "ps": perim}


_MOS_PARAMS = re.compile(r"^(\+ w='([0-9.eE+-]+)' l='[0-9.eE+-]+' nf='(\d+)' m='\d+')[ \t]*$", re.M)


def with_junctions(spice: str) -> str:
    """Hdl21's netlist of our cells with ad/as/pd/ps on every MOS instance (its parameter
    classes cannot name a field `as`, so the same generator writes them into the SPICE)."""
    def add(m: re.Match) -> str:
        j = junctions(float(m.group(2)), int(m.group(3)))
        return m.group(1) + " " + " ".join(f"{k}={v:.6g}" for k, v in j.items()) + " "
    return _MOS_PARAMS.sub(add, spice)


_KIT_CALL = re.compile(r"^(x\S+)\n((?:\+ .*\n)*?)(\+ sky130_fd_pr__\S+\n)(\+ .*?)m='(\d+)'(.*\n)", re.M)


def as_drawn(spice: str) -> str:
    """The netlist with every kit device of m > 1 written as m instances of m = 1, as the layout draws
    them.  The kit draws one mismatch sample per instance, scaled by one copy's area: a device written
    m = 4 would get one unit's mismatch for all four, where the four drawn copies average.  Electrically
    the same circuit (parallel copies); the simulation netlist of the benches uses this form."""
    def expand(mm: re.Match) -> str:
        name, nets, model, params, n, rest = mm.groups()
        n = int(n)
        if n == 1:
            return mm.group(0)
        return "".join(f"{name}_u{i}\n{nets}{model}{params}m='1'{rest}" for i in range(n))
    return _KIT_CALL.sub(expand, spice)
