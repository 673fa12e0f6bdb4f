"""LEF abstract of the layout (Magic `lef write -hide`: pins on their layers, the rest of the
cell one obstruction per layer), the cell's bounding box from Magic, and a picture (KLayout).
`make layout` copies the LEF to the committed view views/obtau.lef; compare() is what the test
that regenerates it checks.

    lef.write_tcl(cell)   Tcl fragment for the Magic session that has the cell loaded
    lef.read(path)        -> Lef(name, size (w, h) in um, origin, pins {name: [layers]}, ...)
    lef.compare(a, b)     -> differences in name, size, origin, pins, obstruction layers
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
        # -hide: the whole cell is one obstruction per layer except the pins (an analog block is
        # not routed over; the abstract stays small enough to commit as views/obtau.lef)
        f"lef write {path} -hide",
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
    pin_info: dict[str, dict] = field(default_factory=dict)  # pin -> direction, use, rects [(layer, x1, y1, x2, y2)]


def read(path: Path) -> Lef:
    text = Path(path).read_text()
    m = re.search(r"^\s*MACRO\s+(\S+)", text, re.M)
    if not m:
        raise ValueError(f"{path}: no MACRO")
    name = m.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M)
    if not size:
        raise ValueError(f"{path}: no SIZE")
    org = re.search(r"^\s*ORIGIN\s+(-?[\d.]+)\s+(-?[\d.]+)", text, re.M)
    pins: dict[str, list[str]] = {}
    info: dict[str, dict] = {}
    for pm in re.finditer(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", text, re.M | re.S):
        body = pm.group(2)
        pins[pm.group(1)] = sorted(set(re.findall(r"LAYER\s+(\S+)", body)))
        rects, layer = [], None
        for tok in re.finditer(r"LAYER\s+(\S+)|RECT\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)", body):
            if tok.group(1):
                layer = tok.group(1)
            else:
                rects.append((layer, *(float(tok.group(k)) for k in range(2, 6))))
        d = re.search(r"DIRECTION\s+(\S+)", body)
        u = re.search(r"USE\s+(\S+)", body)
        info[pm.group(1)] = {"direction": d.group(1) if d else None, "use": u.group(1) if u else None,
                             "rects": sorted(rects)}
    obs = re.search(r"^\s*OBS(.*?)^\s*END\b", text, re.M | re.S)
    return Lef(name, (float(size.group(1)), float(size.group(2))),
               (float(org.group(1)), float(org.group(2))) if org else (0.0, 0.0), pins,
               sorted(set(re.findall(r"LAYER\s+(\S+)", obs.group(1)))) if obs else [], info)


def compare(committed: Path, regenerated: Path, tol_um: float = 0.0) -> list[str]:
    """Differences between two LEF abstracts in what a user of the block relies on: the macro
    name, SIZE and ORIGIN, each pin (name, direction, use, layers and rectangles) and the
    obstruction layers. Coordinates compare within `tol_um` (default 0: both files are written
    by Magic at a 0.005 um grid from the same flow, so any difference is a changed layout)."""
    a, b = read(committed), read(regenerated)
    out = []
    close = lambda x, y: abs(x - y) <= tol_um + 1e-9  # noqa: E731
    if a.name != b.name:
        out.append(f"macro {a.name} != {b.name}")
    if not all(close(x, y) for x, y in zip(a.size, b.size)):
        out.append(f"SIZE {a.size[0]:.3f} x {a.size[1]:.3f} != {b.size[0]:.3f} x {b.size[1]:.3f}")
    if not all(close(x, y) for x, y in zip(a.origin, b.origin)):
        out.append(f"ORIGIN {a.origin} != {b.origin}")
    for p in sorted(set(a.pins) | set(b.pins)):
        if p not in b.pins:
            out.append(f"pin {p} missing from the regenerated LEF")
            continue
        if p not in a.pins:
            out.append(f"pin {p} not in the committed LEF")
            continue
        ia, ib = a.pin_info[p], b.pin_info[p]
        for k in ("direction", "use"):
            if ia[k] != ib[k]:
                out.append(f"pin {p}: {k} {ia[k]} != {ib[k]}")
        if a.pins[p] != b.pins[p]:
            out.append(f"pin {p}: layers {a.pins[p]} != {b.pins[p]}")
        ra, rb = ia["rects"], ib["rects"]
        if len(ra) != len(rb) or any(x[0] != y[0] or not all(close(u, v) for u, v in zip(x[1:], y[1:]))
                                     for x, y in zip(ra, rb)):
            out.append(f"pin {p}: rectangles {ra} != {rb}")
    if a.obstruction_layers != b.obstruction_layers:
        out.append(f"obstruction layers {a.obstruction_layers} != {b.obstruction_layers}")
    return out


def view_path() -> Path:
    from ..specification import REPO
    return REPO / "views" / "obtau.lef"


def commit_view(src: Path) -> Path:
    """Copy the LEF Magic wrote to the committed view views/obtau.lef (make layout)."""
    import shutil

    dst = view_path()
    shutil.copyfile(src, dst)
    return dst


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
