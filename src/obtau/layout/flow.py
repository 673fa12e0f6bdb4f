"""Layout flow for one cell: draw (Magic) -> .mag + GDS -> Magic DRC -> extraction
(LVS netlist, netlist with parasitic C, optional extresist R+C) -> KLayout DRC -> LVS."""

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
    """Draw the cell, save .mag and GDS, run full Magic DRC and extract, in one Magic run."""
    workdir = Path(workdir)
    if fresh and workdir.exists():
        shutil.rmtree(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    name = cell.name
    tcl = magic.script(
        cell.draw_tcl(),
        magic.save(name),
        # extraction first: after `drc check` (style drc(full)) or `gds write`, an
        # extraction in the same session lost the nfet_03v3_nvt device (Magic 8.3.629)
        magic.extract_lvs(name),
        magic.extract_pex(name),
        magic.drc_full(name),
        magic.write_gds(name, f"{name}.gds"),
    )
    res = magic.run(tcl, workdir, name="layout")
    gds = workdir / f"{name}.gds"
    lvs_net = workdir / f"{name}.lvs.spice"
    pex_net = workdir / f"{name}.pex.spice"
    for f in (gds, lvs_net, pex_net):
        if not f.exists():
            raise magic.MagicError(f"Magic did not write {f.name}; log tail:\n{res.log[-3000:]}")
    return gds, magic.parse_drc(res.log), lvs_net, pex_net


def extract_rc(cell_name: str, workdir: Path) -> Path | None:
    """extresist on the saved .mag (separate run: it needs its own extraction)."""
    res = magic.run(magic.extract_rc(cell_name), Path(workdir), name="extresist")
    out = Path(workdir) / f"{cell_name}.rc.spice"
    return out if out.exists() and res.returncode == 0 else None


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
