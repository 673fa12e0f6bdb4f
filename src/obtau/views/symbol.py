"""xschem symbol of the top cell, written from the top cell's pin list.

Signal pins on the left (inputs, enable, trim) and right (outputs, vcm), supply on top and
bottom.  The symbol netlists as a subcircuit call with the pins in the schematic's order,
which the test checks by netlisting a schematic that uses it with xschem in batch.
"""

from __future__ import annotations

import subprocess
from pathlib import Path

from .. import specification

VIEW = specification.REPO / "views" / "obtau.sym"
GRID = 20  # xschem's usual pin pitch

DIRS = {"inp": "in", "inn": "in", "en": "in", "outp": "out", "outn": "out", "vcm": "out",
        "vdd": "inout", "vss": "inout"}


def _side(pin: str) -> str:
    if pin in ("vdd",):
        return "top"
    if pin in ("vss",):
        return "bottom"
    return "right" if DIRS.get(pin) == "out" else "left"


def source() -> str:
    from ..cells import top

    pins = list(top.PINS)
    left = [p for p in pins if _side(p) == "left"]
    right = [p for p in pins if _side(p) == "right"]
    h = GRID * (max(len(left), len(right)) + 1)
    w = 160
    x0, y0 = -w // 2, -h // 2
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 {x0} {y0} {-x0} {y0} {{}}", f"L 4 {-x0} {y0} {-x0} {-y0} {{}}",
             f"L 4 {-x0} {-y0} {x0} {-y0} {{}}", f"L 4 {x0} {-y0} {x0} {y0} {{}}"]

    boxes: dict[str, str] = {}

    def pin(name: str, x: int, y: int, lx: int, ly: int) -> None:
        boxes[name] = f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={DIRS.get(name, 'in')}}}"
        lines.append(f"L 4 {x} {y} {lx} {ly} {{}}")

    for i, p in enumerate(left, 1):
        y = y0 + i * GRID
        pin(p, x0 - 20, y, x0, y)
        lines.append(f"T {{{p}}} {x0 + 4} {y - 6} 0 0 0.2 0.2 {{}}")
    for i, p in enumerate(right, 1):
        y = y0 + i * GRID
        pin(p, -x0 + 20, y, -x0, y)
        lines.append(f"T {{{p}}} {-x0 - 4} {y - 6} 0 1 0.2 0.2 {{}}")
    pin("vdd", 0, y0 - 20, 0, y0)
    lines.append(f"T {{vdd}} 4 {y0 + 2} 0 0 0.2 0.2 {{}}")
    pin("vss", 0, -y0 + 20, 0, -y0)
    lines.append(f"T {{vss}} 4 {-y0 - 14} 0 0 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} {x0 + 30} {y0 - 20} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {x0} {-y0 + 6} 0 0 0.25 0.25 {{}}")
    lines += [boxes[p] for p in pins]  # xschem netlists the pins in the order of these lines
    return "\n".join(lines) + "\n"


def write(path: Path = VIEW) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(source())
    return path


def pins(sym_text: str) -> list[str]:
    """The pin names of a symbol, in the order xschem netlists them (the order of the B lines)."""
    import re

    return re.findall(r"^B 5 .*\{name=(\S+) dir=", sym_text, flags=re.M)


def netlist_with_xschem(sym: Path, folder: Path) -> str:
    """Netlist a one-instance schematic that uses the symbol, with xschem in batch; the SPICE text."""
    folder.mkdir(parents=True, exist_ok=True)
    sch = folder / "use_obtau.sch"
    sch.write_text("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
                   f"C {{{sym.resolve()}}} 0 0 0 0 {{name=x1}}\n")
    p = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-o", str(folder.resolve()), str(sch.resolve())],
                       capture_output=True, text=True, timeout=120, cwd=folder)
    out = folder / "use_obtau.spice"
    if not out.exists():
        raise RuntimeError(f"xschem did not netlist {sch}: {p.stdout[-500:]} {p.stderr[-500:]}")
    return out.read_text()
