"""LEF abstract of the layout (Magic `lef write`: pins on their layers, obstructions
from the drawn metal), the cell's bounding box from Magic, and a picture (KLayout).

    lef.write_tcl(cell)   Tcl fragment for the Magic session that has the cell loaded
    lef.read(path)        -> Lef(name, size (w, h) in um, origin, pins {name: [layers]})
    lef.picture(gds, png) PNG of the layout via KLayout's LayoutView (batch, no display)
"""

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

BBOX = "@@BBOX"


def write_tcl(cell: str, path: str | None = None) -> str:
    """Tcl: print the cell bounding box (um) and write <cell>.lef."""
    path = path or f"{cell}.lef"
    return "\n".join([
        f"load {cell}",
        "select top cell",
        f'puts "{BBOX} [box values]"',
        f"lef write {path} -pinonly",
    ]) + "\n"


def parse_bbox(log: str, grid_um: float = 0.005) -> tuple[float, float, float, float]:
    """The bounding box printed by write_tcl (Magic internal units -> um)."""
    m = re.search(rf"^{BBOX} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", log, re.M)
    if not m:
        raise RuntimeError("no bounding box in the Magic log")
    return tuple(round(int(v) * grid_um, 3) for v in m.groups())


@dataclass
class Lef:
    name: str
    size: tuple[float, float]
    origin: tuple[float, float]
    pins: dict[str, list[str]] = field(default_factory=dict)  # pin -> layers of its ports
    obstruction_layers: list[str] = field(default_factory=list)


def read(path: Path) -> Lef:
    text = Path(path).read_text()
    m = re.search(r"^\s*MACRO\s+(\S+)", text, re.M)
    if not m:
        raise ValueError(f"{path}: no MACRO")
    name = m.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M)
    org = re.search(r"^\s*ORIGIN\s+(-?[\d.]+)\s+(-?[\d.]+)", text, re.M)
    pins: dict[str, list[str]] = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        pins[pm.group(1)] = sorted(set(re.findall(r"LAYER\s+(\S+)", pm.group(2))))
    obs = re.search(r"^\s*OBS(.*?)^\s*END\b", text, re.M | re.S)
    return Lef(name, (float(size.group(1)), float(size.group(2))),
               (float(org.group(1)), float(org.group(2))) if org else (0.0, 0.0), pins,
               sorted(set(re.findall(r"LAYER\s+(\S+)", obs.group(1)))) if obs else [])


def pins_and_size(path: Path) -> tuple[list[str], tuple[float, float]]:
    """The LEF's pin names (file order) and its SIZE (w, h) in um."""
    lf = read(path)
    return list(lf.pins), lf.size


_PICTURE = '''
import pya
view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
'''


def picture(gds: Path, png: Path, width: int = 1600, height: int = 1600, timeout: float = 300) -> Path:
    """Render the GDS to a PNG with KLayout in batch mode (-zz: no display needed)."""
    png = Path(png)
    script = png.with_suffix(".klayout.py")
    script.write_text(f"GDS = {str(Path(gds).resolve())!r}\nPNG = {str(png.resolve())!r}\n"
                      f"WIDTH = {width}\nHEIGHT = {height}\n" + _PICTURE)
    proc = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True,
                          timeout=timeout, stdin=subprocess.DEVNULL)
    if not png.exists():
        raise RuntimeError(f"KLayout wrote no picture (rc {proc.returncode}): {(proc.stdout + proc.stderr)[-1500:]}")
    return png
