"""Magic in batch: run Tcl scripts, and small helpers that emit Tcl.

Every helper returns a Tcl fragment (str); a script is a list of fragments joined by
`script()`, and run with `run()` as

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

in a folder of its own (Magic writes .mag/.ext/.spice beside the script).

Coordinates are microns; they are written with a `um` suffix so they do not depend
on Magic's internal grid (the sky130A tech scales it to 5 nm).
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from enum import Enum
from pathlib import Path

from .geometry import Rect


class MagicError(RuntimeError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def pdk_name() -> str:
    return os.environ.get("PDK", "sky130A")


def magicrc() -> Path:
    return pdk_root() / pdk_name() / "libs.tech" / "magic" / f"{pdk_name()}.magicrc"


# ---------------------------------------------------------------- running

@dataclass
class MagicRun:
    log: str
    returncode: int
    workdir: Path


def run(tcl: str, workdir: Path, name: str = "run", timeout: float = 300) -> MagicRun:
    """Write `tcl` to workdir/name.tcl, run Magic in batch there, return the log.

    The script always ends with `quit -noprompt` (added if missing) so Magic cannot
    wait on stdin. The combined stdout+stderr is kept in workdir/name.magic.txt.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    if "quit -noprompt" not in tcl:
        tcl = tcl.rstrip() + "\nquit -noprompt\n"
    script_path = workdir / f"{name}.tcl"
    script_path.write_text(tcl)
    proc = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), script_path.name],
        cwd=workdir, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout,
    )
    log = proc.stdout + proc.stderr
    (workdir / f"{name}.magic.txt").write_text(log)
    return MagicRun(log=log, returncode=proc.returncode, workdir=workdir)


def script(*fragments: str) -> str:
    return "\n".join(f.rstrip("\n") for f in fragments if f) + "\n"


def _um(v: float) -> str:
    return f"{v:.3f}um"


def _box(r: Rect) -> str:
    return f"box {_um(r.x1)} {_um(r.y1)} {_um(r.x2)} {_um(r.y2)}"


# ---------------------------------------------------------------- cells

def new_cell(name: str) -> str:
    """Start a fresh edit cell `name` (drops the unnamed startup cell)."""
    return script(
        "drc off",  # no background DRC while drawing
        "snap internal",
        f"load {name} -force",
        "catch {cellname delete (UNNAMED)}",
        f"select top cell",
    )


def load(name: str) -> str:
    return script(f"load {name}", "select top cell")


def save(name: str) -> str:
    """Save the cell and every (generated) cell below it as .mag in the run folder."""
    return script(f"load {name}", "writeall force")


def write_gds(name: str, path: str) -> str:
    return script(f"load {name}", "select top cell", f"gds write {path}")


def read_gds(path: str, top: str) -> str:
    return script("drc off", f"gds read {path}", f"load {top}", "select top cell")


def signoff_gds(gds: str, top: str, drc: bool = True, pex: bool = True) -> str:
    """Tcl for a session that starts from the GDS file on disk (nothing drawn in it): read it,
    extract the LVS netlist and the netlist with parasitic C (<top>.lvs.spice, <top>.pex.spice),
    then the full DRC (extraction first: after `drc check` an extraction in the same session
    lost the nfet_03v3_nvt device, Magic 8.3.629)."""
    parts = [read_gds(gds, top), extract_lvs(top)]
    if pex:  # with coupling C: ~30 s on the whole filter read from GDS (the LVS extraction ~1 s)
        parts.append(extract_pex(top))
    if drc:
        parts.append(drc_full(top))
    return script(*parts)


# ---------------------------------------------------------------- devices

class Device(str, Enum):
    """Kit devices Magic's sky130 generator can draw (name of the gencell)."""

    NFET_01V8_LVT = "sky130_fd_pr__nfet_01v8_lvt"
    PFET_01V8_LVT = "sky130_fd_pr__pfet_01v8_lvt"
    NFET_03V3_NVT = "sky130_fd_pr__nfet_03v3_nvt"
    NFET_01V8 = "sky130_fd_pr__nfet_01v8"  # standard Vt
    PFET_01V8 = "sky130_fd_pr__pfet_01v8"
    CAP_MIM_M3_1 = "sky130_fd_pr__cap_mim_m3_1"

    @property
    def is_mos(self) -> bool:
        return self is not Device.CAP_MIM_M3_1


@dataclass(frozen=True)
class DeviceParams:
    """Generator parameters. MOS: w and l per finger, nf fingers. MIM: w, l of the cap;
    nf is ignored. `extra` passes further generator keys (e.g. {"topc": 0})."""

    device: Device
    w: float
    l: float
    nf: int = 1
    guard: bool = False
    extra: dict[str, str | float | int] = field(default_factory=dict)

    def gencell_args(self) -> str:
        args: dict[str, object] = {"w": self.w, "l": self.l}
        if self.device.is_mos:
            args.update(nf=self.nf, guard=int(self.guard))
        args.update(self.extra)
        return " ".join(f"{k} {v}" for k, v in args.items())


def make_device_cell(p: DeviceParams, var: str = "devcell") -> str:
    """Tcl: have the kit generator draw the device cell; its name goes into $var."""
    return f"set {var} [magic::gencell_makecell sky130::{p.device.value} {p.gencell_args()}]\n"


def place_device(p: DeviceParams, inst: str, x: float, y: float, orient: str = "0") -> str:
    """Tcl: generate the device and place it as instance `inst`, its origin (the device
    centre, for the kit's MOS and MIM generators) at (x, y). `orient`: Magic orientation
    (0, 90, 180, 270, h, v, ...), applied about the origin."""
    return script(
        make_device_cell(p),
        f"getcell $devcell child 0 0 parent {_um(x)} {_um(y)} {orient}",
        f"identify {inst}",
    )


# ---------------------------------------------------------------- drawing

def paint(layer: str, r: Rect) -> str:
    return script(_box(r), f"paint {layer}")


def erase(layer: str, r: Rect) -> str:
    return script(_box(r), f"erase {layer}")


def pin(name: str, layer: str, r: Rect, index: int, use: str = "signal",
        direction: str = "inout") -> str:
    """A port: label `name` on `layer` over the rectangle, made a port of the cell.
    The rectangle must lie on metal of that net (paint it first)."""
    return script(
        _box(r),
        f"label {name} FreeSans 0.1um 0 0 0 c {layer}",
        f"port make {index}",
        f"port use {use}",
        f"port class {direction}",
    )


# ---------------------------------------------------------------- DRC

DRC_BEGIN = "@@DRC-BEGIN"
DRC_END = "@@DRC-END"


def drc_full(cell: str) -> str:
    """Tcl: full DRC of `cell`; prints one line per rule: `@@DRC <n> <why>`.

    `drc count` is not trusted (it can print 0 with errors present); the count comes
    from `drc listall why` after an explicit `drc check` with style drc(full)."""
    return script(
        f"load {cell}",
        "drc style drc(full)",
        "drc on",
        "select top cell",
        "drc check",
        "drc catchup",
        f'puts "{DRC_BEGIN}"',
        "set _drc [drc listall why]",
        'foreach {why boxes} $_drc { puts "@@DRC [llength $boxes] $why" }',
        f'puts "{DRC_END}"',
        "drc off",
    )


@dataclass
class DrcResult:
    count: int
    rules: dict[str, int]

    @property
    def clean(self) -> bool:
        return self.count == 0


def parse_drc(log: str) -> DrcResult:
    if DRC_BEGIN not in log or DRC_END not in log:
        raise MagicError("no DRC section in the Magic log (did the script fail?)")
    body = log.split(DRC_BEGIN, 1)[1].split(DRC_END, 1)[0]
    rules: dict[str, int] = {}
    for m in re.finditer(r"^@@DRC (\d+) (.*)$", body, re.M):
        rules[m.group(2).strip()] = rules.get(m.group(2).strip(), 0) + int(m.group(1))
    return DrcResult(count=sum(rules.values()), rules=rules)


# ---------------------------------------------------------------- extraction

def extract_lvs(cell: str, out: str | None = None) -> str:
    """Tcl: flat SPICE netlist for LVS (no parasitics) as <cell>.lvs.spice."""
    out = out or f"{cell}.lvs.spice"
    return script(
        f"load {cell}",
        "select top cell",
        "extract no all",  # connectivity only
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        f"ext2spice -o {out}",
    )


def extract_pex(cell: str, out: str | None = None) -> str:
    """Tcl: flat netlist with parasitic capacitances (every one: cthresh 0) as
    <cell>.pex.spice."""
    out = out or f"{cell}.pex.spice"
    return script(
        f"load {cell}",
        "select top cell",
        "extract do all",  # capacitance, coupling, ... (undo an earlier `extract no all`)
        "extract all",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        f"ext2spice -o {out}",
    )


def extract_rc(cell: str, out: str | None = None, *, tolerance: float = 1.0,
               skip: tuple[str, ...] = ("pwell", "nwell"), include: tuple[str, ...] = (),
               c_out: str | None = None) -> str:
    """Tcl: parasitic R and C through `extresist` on a flattened copy `<cell>_flat` (labels and
    ports kept), written as <cell>.rc.spice; rc_netlist names the subcircuit <cell> again.
    Then, from the same .ext file, the netlist with C only (`ext2spice extresist off`) as
    <cell>.c.spice (`c_out`): the capacitances rcx.restore_caps puts back on the RC netlist.

    The capacitances of the extresist netlist are wrong (Magic 8.3.629, seen on the filter):
    extresist gives each sub-node a capacitance to the substrate, the net's capacitance spread
    by tile area, but the total it spreads is the sum of the net's *coupling* capacitances
    (to 0.1 % on every net: ext2sim writes the ground capacitances as `C <node>0 <value>`, which
    extresist does not read; it adds each coupling capacitance to both nodes), and ext2spice
    keeps the coupling capacitors and the lumped substrate capacitance of every net that keeps
    its name besides (one sub-node is the pin node: no `killnode`). A killed net (unlabelled,
    `a_..#`) loses its substrate and coupling capacitors and keeps only the spread copy. So the
    coupling was counted twice, once as capacitance to vss.

    extresist reads the .sim/.nodes files that `ext2sim` writes beside the .ext. `extresist all`
    writes every net (without it an internal net whose wire resistance stays below its devices'
    is left lumped: the delay nodes were). `tolerance` is the RC-delay ratio extresist simplifies
    by; `extresist threshold` (merge resistors below it) is left at 0: at 2 and 10 ohm Magic
    8.3.629 merged the pin node of vss and of vcm away and left the pins unconnected. The wells
    (`skip`) are not wires: extracted, the p-well made a 4.4 kohm/sq mesh over all of vss joining
    every nfet's bulk; skipped, each device's bulk is the net's pin node (Magic says "Missing
    substrate connection" for each). `include` limits the extraction to the nets named."""
    out = out or f"{cell}.rc.spice"
    flat = f"{cell}_flat"
    return script(
        f"load {cell}",
        "select top cell",
        f"flatten {flat}",
        f"load {flat}",
        "select top cell",
        "extract do all",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        f"extresist tolerance {tolerance:g}",
        *(f"extresist skip {s}" for s in skip),
        *(f"extresist include {n}" for n in include),
        "extresist all",
        "ext2spice lvs",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "ext2spice extresist on",
        f"ext2spice -o {out}",
        "ext2spice extresist off",
        f"ext2spice -o {c_out or f'{cell}.c.spice'}",
    )


def rc_netlist(text: str, cell: str) -> str:
    """The extresist netlist of `<cell>_flat` named `<cell>` again (the subcircuit the benches call)."""
    flat = f"{cell}_flat"
    if not re.search(rf"^\.subckt\s+{re.escape(flat)}\b", text, re.M | re.I):
        raise MagicError(f"no .subckt {flat} in the extresist netlist")
    return re.sub(rf"^(\.(?:subckt|ends)\s+){re.escape(flat)}\b", rf"\g<1>{cell}", text, flags=re.M | re.I)


def subckt_ports(text: str, cell: str) -> list[str]:
    """The port order of `.subckt <cell>` in a SPICE netlist (continuation lines joined)."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
    if not m:
        raise MagicError(f"no .subckt {cell}")
    return [t for t in re.sub(r"\n\+", " ", m.group(1)).split() if "=" not in t]


@dataclass
class Parasitics:
    caps: int  # non-zero capacitors
    cap_total_f: float
    resistors: int
    zero: int = 0  # zero-valued capacitors ext2spice wrote (cthresh 0): not counted in caps


_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(tok: str) -> float:
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a SPICE number: {tok!r}")
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def count_parasitics(netlist: str) -> Parasitics:
    """Count the parasitic C elements (lines `C...` with a plain value, as ext2spice writes
    them) that have a non-zero value, the zero-valued ones apart, and the R elements in an
    extracted netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", netlist)
    caps, zero, total, res = 0, 0, 0.0, 0
    for line in text.splitlines():
        tok = line.split()
        if len(tok) < 4 or tok[0].startswith("*"):
            continue
        kind = tok[0][0].upper()
        if kind == "C":
            try:
                v = spice_number(tok[3])
            except ValueError:
                continue
            if v == 0.0:
                zero += 1
                continue
            total += v
            caps += 1
        elif kind == "R":
            res += 1
    return Parasitics(caps=caps, cap_total_f=total, resistors=res, zero=zero)


# ---------------------------------------------------------------- reading .mag

LAMBDA_UM = 0.01  # sky130A tech: one Magic lambda is 10 nm


def read_mag_rects(path: Path) -> dict[str, list[Rect]]:
    """Rectangles per layer in a .mag file, in microns (honours `magscale`)."""
    scale = LAMBDA_UM
    layer = None
    out: dict[str, list[Rect]] = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("magscale"):
            a, b = line.split()[1:3]
            scale = LAMBDA_UM * int(a) / int(b)
        elif line.startswith("<< "):
            layer = line[3:-3].strip()
        elif line.startswith("rect ") and layer:
            x1, y1, x2, y2 = (int(v) * scale for v in line.split()[1:5])
            out.setdefault(layer, []).append(Rect(x1, y1, x2, y2))
    return out
