"""Build and sign off the demonstration differential pair.

    python -m obtau.layout.demo [workdir]      (default build/layout/diffpair)
"""

from __future__ import annotations

import sys
from pathlib import Path

from ..specification import REPO
from . import diffpair, flow


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    work = Path(argv[0]) if argv else REPO / "build" / "layout" / "diffpair"
    p = diffpair.DiffPairParams()
    cell = diffpair.build(p, work / "device")
    r = flow.run(cell, diffpair.schematic(p), work / "cell", rc=True)
    print(f"workdir      {r.workdir}")
    print(f"GDS          {r.gds}")
    print(f"Magic DRC    {r.magic_drc.count} {r.magic_drc.rules or ''}")
    print(f"KLayout DRC  {r.klayout.count} {r.klayout.rules or ''} groups={r.klayout.sections}")
    print(f"LVS          clean={r.lvs.clean} match={r.lvs.match} property_errors={r.lvs.property_errors} "
          f"pin_mismatch={r.lvs.pin_mismatch}  ({r.lvs.log_path})")
    print(f"PEX (C)      {r.parasitics.caps} caps, {r.parasitics.cap_total_f * 1e15:.2f} fF total")
    if r.rc:
        print(f"PEX (R+C)    {r.rc.resistors} R, {r.rc.caps} C  ({r.rc_netlist})")
    ok = r.magic_drc.clean and r.klayout.clean and r.lvs.clean and r.parasitics.caps > 0
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
