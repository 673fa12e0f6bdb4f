"""KLayout batch DRC with the kit's sky130A_mr.drc deck, and its lyrdb report parsed.

The deck checks nothing unless rule groups are switched on; we always pass
feol=1 beol=1 offgrid=1:

    klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc \
        -rd input=cell.gds -rd top_cell=cell -rd report=drc.lyrdb \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=4
"""

from __future__ import annotations

import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from .magic import pdk_name, pdk_root


def deck() -> Path:
    return pdk_root() / pdk_name() / "libs.tech" / "klayout" / "drc" / f"{pdk_name()}_mr.drc"


@dataclass
class KlayoutDrcResult:
    count: int
    rules: dict[str, int]  # rule (category) -> number of markers
    report: Path
    log: str
    sections: list[str]  # rule groups the deck says it ran (FEOL, BEOL, OFFGRID-ANGLES)

    @property
    def clean(self) -> bool:
        return self.count == 0


class KlayoutError(RuntimeError):
    pass


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Markers per rule in a KLayout report database (.lyrdb)."""
    root = ET.parse(path).getroot()
    counts: Counter[str] = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category", default="?").strip().strip("'\"")
        counts[cat] += 1
    return dict(counts)


def run(gds: Path, workdir: Path, top: str, *, threads: int = 4, timeout: float = 600,
        feol: bool = True, beol: bool = True, offgrid: bool = True) -> KlayoutDrcResult:
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    cmd = ["klayout", "-b", "-r", str(deck()),
           "-rd", f"input={Path(gds).resolve()}", "-rd", f"top_cell={top}",
           "-rd", f"report={report.resolve()}",
           "-rd", f"feol={int(feol)}", "-rd", f"beol={int(beol)}", "-rd", f"offgrid={int(offgrid)}",
           "-rd", f"thr={threads}"]
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True, timeout=timeout,
                          stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (workdir / "klayout.log").write_text(log)
    if not report.exists():
        raise KlayoutError(f"KLayout wrote no report (rc {proc.returncode}); log tail:\n{log[-2000:]}")
    sections = [s for s in ("FEOL", "BEOL", "OFFGRID-ANGLES")
                if any(line.strip() == f"{s} section" for line in log.splitlines())]
    rules = parse_lyrdb(report)
    return KlayoutDrcResult(sum(rules.values()), rules, report, log, sections)
