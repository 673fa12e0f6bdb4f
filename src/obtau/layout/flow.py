"""Layout flow for one cell: draw (Magic) -> .mag + GDS; then from the GDS file: Magic DRC,
extraction (LVS netlist, netlist with parasitic C; optional extresist R+C on the .mag) ->
KLayout DRC -> LVS."""

from __future__ import annotations

import shutil
from dataclasses import dataclass
from pathlib import Path

from . import klayout_drc, lvs, magic
from .cell import CellLayout, Netlist


@dataclass
class FlowResult:
    workdir: Path
    gds: Path
    magic_drc: magic.DrcResult
    lvs_netlist: Path
    pex_netlist: Path
    parasitics: magic.Parasitics
    klayout: klayout_drc.KlayoutDrcResult | None = None
    lvs: lvs.LvsResult | None = None
    rc_netlist: Path | None = None
    rc: magic.Parasitics | None = None


def realize(cell: CellLayout, workdir: Path, *, fresh: bool = True) -> tuple[Path, magic.DrcResult, Path, Path]:
    """Draw the cell and write .mag and GDS in one Magic session; then, in a session of its own
    that reads the GDS back from disk, extract it and run the full DRC on it (Magic drops
    implant layers from `gds write` after `drc check` in the same session: the file is what is
    signed off)."""
    workdir = Path(workdir)
    if fresh and workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = cell.name
    draw = workdir / "draw"
    res = magic.run(magic.script(cell.draw_tcl(), magic.save(name), magic.write_gds(name, f"{name}.gds")),
                    draw, name="layout")
    gds = workdir / f"{name}.gds"
    if not (draw / f"{name}.gds").exists():
        raise magic.MagicError(f"Magic did not write {name}.gds; log tail:\n{res.log[-3000:]}")
    shutil.move(draw / f"{name}.gds", gds)
    res = magic.run(magic.signoff_gds(str(gds.resolve()), name), workdir / "fromgds", name="signoff")
    for f in (f"{name}.lvs.spice", f"{name}.pex.spice"):
        if not (workdir / "fromgds" / f).exists():
            raise magic.MagicError(f"Magic did not write {f} from the GDS; log tail:\n{res.log[-3000:]}")
        shutil.move(workdir / "fromgds" / f, workdir / f)
    return gds, magic.parse_drc(res.log), workdir / f"{name}.lvs.spice", workdir / f"{name}.pex.spice"


def extract_rc(cell_name: str, workdir: Path, gds: Path | None = None, timeout: float = 1800,
               **kw) -> Path | None:
    """extresist on the GDS file read back (a session of its own, in workdir/rc: it needs its own
    extraction, with resistance): workdir/rc/<cell>.rc.spice, its subcircuit named <cell> (Magic
    extracts the flattened copy <cell>_flat), and beside it the same session's netlist with C only,
    <cell>.c.spice (the capacitances rcx.restore_caps puts back on it). None if Magic failed; its
    log is rc/extresist.magic.txt."""
    workdir = Path(workdir)
    gds = Path(gds or workdir / f"{cell_name}.gds").resolve()
    rc = workdir / "rc"
    if rc.exists():
        shutil.rmtree(rc)
    res = magic.run(magic.script(magic.read_gds(str(gds), cell_name), magic.extract_rc(cell_name, **kw)),
                    rc, name="extresist", timeout=timeout)
    out = rc / f"{cell_name}.rc.spice"
    if not out.exists() or res.returncode != 0:
        return None
    out.write_text(magic.rc_netlist(out.read_text(), cell_name))
    c_only = rc / f"{cell_name}.c.spice"
    if not c_only.exists():
        return None
    c_only.write_text(magic.rc_netlist(c_only.read_text(), cell_name))
    return out


def run(cell: CellLayout, schematic: Netlist, workdir: Path, *, klayout: bool = True,
        do_lvs: bool = True, rc: bool = False) -> FlowResult:
    workdir = Path(workdir)
    gds, drc, lvs_net, pex_net = realize(cell, workdir)
    out = FlowResult(workdir, gds, drc, lvs_net, pex_net,
                     magic.count_parasitics(pex_net.read_text()))
    if klayout:
        out.klayout = klayout_drc.run(gds, workdir / "klayout", top=cell.name)
    if do_lvs:
        sch = workdir / f"{cell.name}.sch.spice"
        sch.write_text(schematic.text())
        out.lvs = lvs.run(lvs_net, cell.name, sch, schematic.name, workdir / "lvs")
    if rc:
        out.rc_netlist = extract_rc(cell.name, workdir)
        if out.rc_netlist:
            out.rc = magic.count_parasitics(out.rc_netlist.read_text())
    return out
