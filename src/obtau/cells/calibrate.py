"""Characterise each transconductor cell as it is used in the top: Gm of every input, the
output conductance and capacitance, and the input capacitance of every pair.

The node parasitics the design subtracts from the drawn integrating capacitors, the
in-cell Gm that sizes the pairs and the A0 that gq is compensated for all come from here.
"""

import io
import math
from pathlib import Path

import hdl21 as h
import numpy as np

from ..benches import ngspice
from ..specification import load
from . import devices
from .loopbias import LoopBias
from .gmcell import GmCell, GmCellParams

F_MEAS = 1e6  # Hz: far above every cell's output pole with cbig, far below its parasitic poles
C_BIG = 1e-9  # F per side: turns the output into an integrator whose slope gives Gm


def _wrapper(cell: GmCellParams, bias) -> h.Module:
    m = h.Module(name="calwrap")
    for n in ("vdd", "vss", "en", "outp", "outn", "vcmo", "trimhi", "trimlo"):
        m.add(h.Inout(name=n))
    ins = []
    for k in range(len(cell.gms)):
        ins += [m.add(h.Inout(name=f"in{k}p")), m.add(h.Inout(name=f"in{k}n"))]
    vss = m.vss
    lines = {n: m.add(h.Signal(name=n)) for n in ("vbp", "vbs", "vcas", "vbn", "vdeg")}
    # the bias at its mid trim code (the cells are characterised at the nominal resistor)
    trims = {f"trim{i}": (m.trimhi if bias.trim_mid >> i & 1 else m.trimlo) for i in range(bias.trim_bits)}
    from .top import bias_generator

    m.add(bias_generator(bias)(vdd=m.vdd, vss=vss, en=m.en, vcm=m.vcmo, **lines, **trims), name="xb")
    conns = {f"in{k}{s}": m.get(f"in{k}{s}") for k in range(len(cell.gms)) for s in "pn"}
    m.add(GmCell(cell)(outp=m.outp, outn=m.outn, vdd=m.vdd, vss=vss, en=m.en, vcm=m.vcmo, **lines, **conns),
          name="xc")
    return m


def prepare(cell: GmCellParams, bias, folder: Path, corner: str = "tt", temp: float | None = None, cm: tuple = ()):
    """Netlist the cell with its bias and write the bench (not thread-safe: Hdl21 elaboration).
    `cm`: each input's DC level relative to vcm, as the cell sees it in the filter (in-situ)."""
    from .top import bias_nodes

    c = load()["conditions"]
    temp = c["temp_nom"] if temp is None else temp
    folder.mkdir(parents=True, exist_ok=True)
    buf = io.StringIO()
    h.netlist(_wrapper(cell, bias), buf, fmt="spice")
    (folder / "cell.spice").write_text(devices.with_junctions(buf.getvalue()))
    n = len(cell.gms)
    pins = "vdd 0 en outp outn vcmo vdd 0 " + " ".join(f"in{k}p in{k}n" for k in range(n))
    runs = []
    inputs = []
    for k in range(n):
        off = cm[k] if k < len(cm) else 0.0
        inputs += [f"vcm{k} cm{k} vcmx dc {off:.6g}", f"vi{k}p in{k}p cm{k} dc 0 ac 0",
                   f"vi{k}n in{k}n cm{k} dc 0 ac 0 180"]
    # one AC run per input (Gm and input admittance) and one for the output admittance
    for k in range(n + 1):
        sets = [f"alter @vi{j}p[acmag] = {0.5 if j == k else 0}" for j in range(n)]
        sets += [f"alter @vi{j}n[acmag] = {0.5 if j == k else 0}" for j in range(n)]
        sets += [f"alter @iout[acmag] = {1e-6 if k == n else 0}"]
        if k == n:  # the output admittance alone: no big capacitor
            sets += ["alter cbig1 = 1e-18", "alter cbig2 = 1e-18"]
        runs += sets + [
            f"ac lin 1 {F_MEAS:g} {F_MEAS:g}",
            "let vd = v(outp) - v(outn)",
            f"let iin = i(vi{min(k, n - 1)}p)",
            f"wrdata run{k}.dat vd iin",
        ]
    inputs.append("ecmx vcmx 0 vcmo 0 1")
    deck = ngspice.render("cell.spice", form="cal", models=f".lib {ngspice.pdk_lib()} {corner}", dut="cell.spice",
                          vdd=c["vdd_nom"], pins=pins, inputs="\n".join(inputs), cbig=f"{C_BIG:g}",
                          nodeset=".nodeset " + " ".join(bias_nodes("xw.xxb")),
                          temp=temp, runs="\n".join(runs))
    return ngspice.Run(f"cal/{folder.name}", folder, deck), n


def read(folder: Path, n: int) -> dict:
    w = 2 * math.pi * F_MEAS
    out = {"gm": [], "c_in": []}
    for k in range(n):
        d = ngspice.read_table(folder / f"run{k}.dat")
        vd = d[0, 1] + 1j * d[0, 2]
        iin = d[0, 3] + 1j * d[0, 4]
        # half of Gm vin flows into each side's C_big: vd = Gm vin / (j w C_big) for vin = 1
        out["gm"].append(float(abs(vd) * w * C_BIG))
        # the source drives one gate with 0.5 V: per-side input capacitance
        out["c_in"].append(float(abs(iin.imag) / (w * 0.5)))
    d = ngspice.read_table(folder / f"run{n}.dat")
    vd = d[0, 1] + 1j * d[0, 2]
    y = 1e-6 / vd  # differential admittance seen by the test current
    out["g_out"] = float(2 * y.real)
    out["c_out"] = float(2 * y.imag / w)
    return out


def _unit_wrapper(bias) -> h.Module:
    m = h.Module(name="unitwrap")
    names = ("vdd", "vss", "en", "vcm", "vbp", "vcas", "vbn", "vbs", "vdeg") + tuple(
        f"trim{i}" for i in range(bias.trim_bits))
    for n in names:
        m.add(h.Inout(name=n))
    m.add(LoopBias(bias)(**{n: m.get(n) for n in names}), name="xb")
    return m


def _unit_device(bias) -> str:
    """The test unit: two halves (the cells' drawing) and, when the cells have one, its degeneration."""
    from .gmcell import pair_half

    nmos = "sky130_fd_pr__nfet_01v8_lvt"
    if bias.w_deg > 0:
        return (f"xu tc g su vss {nmos} w={pair_half(bias.w_pair)} l={bias.l_pair} m=2\n"
                f"xud su vdeg vss vss {nmos} w={bias.w_deg} l={bias.l_deg}")
    return f"xu tc g vss vss {nmos} w={pair_half(bias.w_pair)} l={bias.l_pair} m=2"


def unit_pair(bias, folder: Path, vcm_guess: float, corner: str = "tt", temp: float | None = None,
              vdd: float | None = None, code: int | None = None) -> dict:
    """The cells' unit device as the bias runs it: the loop's vcm, the device current, its Gm and the
    bias's own supply current (the unit as the cells draw it: two halves of w_pair/2 under a cascode
    at the cells' density, drain at the output common mode)."""
    from . import top

    c = load()["conditions"]
    temp = c["temp_nom"] if temp is None else temp
    vdd = c["vdd_nom"] if vdd is None else vdd
    code = bias.trim_mid if code is None else code
    folder.mkdir(parents=True, exist_ok=True)
    buf = io.StringIO()
    h.netlist(_unit_wrapper(bias), buf, fmt="spice")
    (folder / "unit.spice").write_text(devices.with_junctions(buf.getvalue()))
    deck = ngspice.render("unit.spice", form="unit", models=f".lib {ngspice.pdk_lib()} {corner}", dut="unit.spice",
                          vdd=vdd, trim_sources=top.trim_sources(code, vdd), trim_pins=top.trim_pins(),
                          vout=0.65, wcas=round(bias.i_pair_ref / bias.j_cas, 2), unit=_unit_device(bias),
                          nodeset=".nodeset " + " ".join([f"v(vcm)={vcm_guess}"] + top.loop_nodes("xb.xxb.xxloop", vcm_guess)), temp=temp)
    ngspice.run(ngspice.Run(f"unit/{folder.name}", folder, deck))
    text = (folder / "ngspice.log").read_text()

    def val(name: str) -> float:
        import re

        mm = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, flags=re.M)
        if not mm:
            raise ngspice.SimError(f"{name} not printed in {folder}")
        return float(mm[-1])

    return {"vcm": val("v(vcm)"), "i_dev": val("-i(vdt)"), "gm": val("gmu"), "vds": val("v(tc)"),
            "i_bias": val("-i(vdd)")}
