"""Netgen LVS in batch, and its verdict read from the output (never the exit code:
netgen exits 0 on a mismatch).

    netgen -batch lvs "layout.spice cell" "schematic.spice cell" \
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.log -json

Pass = "Circuits match uniquely." with no "Property errors were found." and no pin
mismatch ("Top level cell failed pin matching" / "**Mismatch**" in the pin table).
Note that netgen still prints "Final result: Circuits match uniquely." when property
errors were found; those are reported on a separate line.
"""

from __future__ import annotations

import json
import re
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .magic import pdk_name, pdk_root


def setup_file() -> Path:
    return pdk_root() / pdk_name() / "libs.tech" / "netgen" / f"{pdk_name()}_setup.tcl"


@dataclass
class LvsResult:
    match: bool  # topologies match uniquely
    property_errors: bool
    pin_mismatch: bool
    log_path: Path
    final: str  # the "Final result:" line(s)
    property_details: list = field(default_factory=list)  # from the JSON
    devices: tuple = ()  # (layout, schematic) device counts per class, from the JSON
    nets: tuple = ()

    @property
    def clean(self) -> bool:
        return self.match and not self.property_errors and not self.pin_mismatch


class LvsError(RuntimeError):
    pass


def parse(log: str, js: list | None = None, log_path: Path = Path()) -> LvsResult:
    final = "\n".join(line for line in log.splitlines() if line.startswith("Final result"))
    if not final:
        raise LvsError("no 'Final result' in the netgen log (netgen failed?)")
    match = "Circuits match uniquely." in final
    property_errors = "Property errors were found." in log
    pin_mismatch = ("failed pin matching" in log) or ("**Mismatch**" in log)
    details, devices, nets = [], (), ()
    if js:
        top = js[-1]
        details = top.get("properties", [])
        devices = tuple(top.get("devices", ()))
        nets = tuple(top.get("nets", ()))
        if details:
            property_errors = True
    return LvsResult(match, property_errors, pin_mismatch, log_path, final, details, devices, nets)


def run(layout_netlist: Path, layout_cell: str, schematic_netlist: Path, schematic_cell: str,
        workdir: Path, setup: Path | None = None, timeout: float = 300) -> LvsResult:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    log_path = workdir / "lvs.log"
    json_path = workdir / "lvs.json"
    for f in (log_path, json_path):
        f.unlink(missing_ok=True)
    cmd = ["netgen", "-batch", "lvs",
           f"{Path(layout_netlist).resolve()} {layout_cell}",
           f"{Path(schematic_netlist).resolve()} {schematic_cell}",
           str(setup or setup_file()), log_path.name, "-json"]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)
    (workdir / "netgen.out").write_text(proc.stdout + proc.stderr)
    if not log_path.exists():
        raise LvsError(f"netgen wrote no log; output tail:\n{(proc.stdout + proc.stderr)[-2000:]}")
    js = json.loads(json_path.read_text()) if json_path.exists() else None
    return parse(log_path.read_text(), js, log_path)


# Netgen's kit setup compares MOS widths within 1 %: the unit input halves drawn 0.54 or 0.55 um for a
# schematic's 0.545 um (0.9 % of a unit's Gm) passed it.  The design holds its Gm ratios by counting
# identical units, so the widths are compared exactly here: every (model, L, finger width) of the
# schematic's MOS, as the layout draws them (m copies, a device wider than SPLIT_W split into equal
# fingers), must stand in the extraction at least as often; a width the schematic does not have is a
# mismatch.  Extra copies of a schematic width are the input pairs' dummies (LVS removes them).
_EXTRACTED_MOS = re.compile(r"^X\S*\s.*?(sky130_fd_pr__[np]fet\S*)\s.*?\bw=([0-9.]+)\s+l=([0-9.]+)", re.M)


def _schematic_widths(netlist_text: str, top: str) -> Counter:
    from ..cells.devices import fingers
    from . import netparse

    out: Counter = Counter()
    for d in netparse.flatten(netparse.parse(netlist_text), top):
        if d.kind in ("res", "cap"):
            continue
        k = fingers(d.w)
        out[(d.model, round(d.l, 3), round(d.w / k, 3))] += d.m * d.nf * k
    return out


def mos_width_mismatches(netlist_text: str, extracted_text: str, top: str) -> list[str]:
    """The MOS widths of the schematic that the extraction does not have exactly (empty: every one drawn
    as asked)."""
    want = _schematic_widths(netlist_text, top)
    got: Counter = Counter((m.group(1), round(float(m.group(3)), 3), round(float(m.group(2)), 3))
                           for m in _EXTRACTED_MOS.finditer(extracted_text.replace("\n+", " ")))
    out = [f"{model} l={l:g} w={w:g}: {n} in the schematic, {got[(model, l, w)]} drawn"
           for (model, l, w), n in sorted(want.items()) if got[(model, l, w)] < n]
    out += [f"{model} l={l:g} w={w:g}: {n} drawn, none in the schematic"
            for (model, l, w), n in sorted(got.items()) if (model, l, w) not in want]
    return out
