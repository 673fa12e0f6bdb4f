"""Checks of the GDS file as written to disk (KLayout's database, gdsmeasure.py), against what
the schematic netlist implies. Nothing here reads the generator's shapes: the plan (parsed
from the schematic) says what to expect, the file says what is there.

* census(): every layer the devices need, with the count each device type implies
  (per MOS finger, xhigh_po unit, n-diffusion resistor unit and MIM unit, dummies included),
  and no layer of a device type the design does not use;
* layout_check(): each transconductor (and the bias) inside a closed p-tap guard ring tied to
  vss; every metal2/metal3/metal4/capm shape of the delay nodes under metal5 and every metal5
  piece on vss; each input-pair row D (A B B A)... D with its dummies (gate, source and drain
  on vss) and common-centroid pairs; the MIM units of each top-plate net as the schematic
  counts them (dummies on vss as drawn), p and n arrays about a common centre;
* edit(): planted faults, as edits of the GDS file (tests).

KLayout runs as `klayout -b -r` (the binary the DRC uses), or, if the `klayout` binary is
missing, as $PYTHON_EXE with the klayout module.
"""

from __future__ import annotations

import json
import os
import shutil
import subprocess
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import floorplan, netparse

SCRIPT = Path(__file__).with_name("gdsmeasure.py")
GROUND = "vss"


class GdsCheckError(RuntimeError):
    pass


def _run(cfg: dict, work: Path, name: str, timeout: float = 900) -> None:
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{name}.klayout.py"
    script.write_text(f"CONFIG = {cfg!r}\n" + SCRIPT.read_text())
    if shutil.which("klayout"):
        cmd = ["klayout", "-b", "-r", str(script)]
    elif os.environ.get("PYTHON_EXE"):
        cmd = [os.environ["PYTHON_EXE"], str(script)]
    else:
        raise GdsCheckError("KLayout is needed to read the GDS: no `klayout` on PATH and no $PYTHON_EXE")
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    (work / f"{name}.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise GdsCheckError(f"KLayout failed on {cfg['gds']} (rc {proc.returncode}): "
                            f"{(proc.stdout + proc.stderr)[-2000:]}")


def measure(gds: Path, work: Path, nets: list[str], top: str = "obtau") -> dict:
    """The measurements of gdsmeasure.py on the file `gds` (labelled `nets` reported)."""
    out = Path(work) / f"{Path(gds).stem}.measure.json"
    out.unlink(missing_ok=True)
    _run({"mode": "measure", "gds": str(Path(gds).resolve()), "top": top, "out": str(out.resolve()),
          "ground": GROUND, "nets": list(nets)}, work, f"{Path(gds).stem}.measure")
    if not out.exists():
        raise GdsCheckError(f"KLayout wrote no measurements for {gds}")
    return json.loads(out.read_text())


def edit(gds: Path, out: Path, edits: list[dict], top: str = "obtau") -> Path:
    """A copy of the GDS file with `edits` applied (see gdsmeasure.py): a planted fault."""
    out = Path(out)
    out.unlink(missing_ok=True)
    _run({"mode": "edit", "gds": str(Path(gds).resolve()), "top": top, "out": str(out.resolve()),
          "edits": edits}, out.parent, f"{out.stem}.edit")
    if not out.exists():
        raise GdsCheckError(f"KLayout did not write {out}")
    return out


# ------------------------------------------------------------------ what the schematic implies

def label(net: str) -> str:
    """The label a flat net carries in the layout (filter.net_label)."""
    return net.replace("/", "_")


@dataclass
class Expect:
    fingers: Counter = field(default_factory=Counter)  # MOS kind -> drawn fingers (dummies included)
    xhigh_units: int = 0
    nd_units: int = 0
    mim_units: Counter = field(default_factory=Counter)  # top-plate net label -> units
    mim_dummies: int = 0
    gm_blocks: list[dict] = field(default_factory=list)  # name, gates, pairs [(a, b)]
    bias_gates: int = 0
    delay_nets: list[str] = field(default_factory=list)  # labels
    delay_pairs: list[tuple[str, str]] = field(default_factory=list)  # (p, n) of each MIM array

    @property
    def mos(self) -> int:
        return sum(self.fingers.values())

    def kinds(self, *ks: str) -> int:
        return sum(self.fingers[k] for k in ks)


def _units(d: netparse.Device) -> int:
    """Drawn fingers of one schematic MOS (floorplan's split: input halves, wide devices)."""
    return len(floorplan._mos_cells(d, floorplan.is_input(d)))


def expected(plan: floorplan.Plan) -> Expect:
    """What the schematic netlist (plan.devices) and the dummies the layout adds (plan.dummies:
    two per input-pair row, the MIM arrays' dummy units) imply for the GDS."""
    e = Expect()
    for d in plan.devices:
        if d.kind in netparse.MOS_KINDS.values():
            e.fingers[d.kind] += _units(d)
        elif d.model == "sky130_fd_pr__res_xhigh_po":
            e.xhigh_units += d.m
        elif d.model == "sky130_fd_pr__res_generic_nd":
            e.nd_units += d.m
        else:
            e.mim_units[label(d.nets[0])] += d.m
    for du in plan.dummies:
        if "cap_mim" in du.model:
            e.mim_dummies += 1
        else:
            e.fingers[netparse.MOS_KINDS[du.model]] += 1
    by_path: dict[tuple[str, ...], list[netparse.Device]] = {}
    for d in plan.devices:
        by_path.setdefault(d.path, []).append(d)
    for name in plan.gm_blocks:
        # the block's name as floorplan.make_plan forms it from the section and cell instances
        (devs,) = [v for k, v in by_path.items()
                   if len(k) == 2 and f"{k[0].lstrip('x')}_{k[1].lstrip('x')}" == name]
        pairs: dict[int, dict[str, str]] = {}
        n_units: dict[int, int] = {}
        for d in devs:
            if floorplan.is_input(d):
                pairs.setdefault(int(d.local[3:-1]), {})[d.local[-1]] = label(d.nets[1])
                n_units[int(d.local[3:-1])] = d.m // 2
        gates = sum(_units(d) for d in devs if d.kind in netparse.MOS_KINDS.values()) + 2
        # one entry per unit of a pair: each unit is its own A B B A group in the row
        e.gm_blocks.append({"name": name, "gates": gates,
                            "pairs": [(pairs[k]["a"], pairs[k]["b"]) for k in sorted(pairs)
                                      for _ in range(n_units[k])]})
    e.bias_gates = e.mos - sum(b["gates"] for b in e.gm_blocks)
    e.delay_nets = [label(n) for n in plan.delay_nets]
    caps = [d for d in plan.devices if d.kind == "cap" and label(d.nets[0]) in e.delay_nets]
    tops = {(d.path, d.local): label(d.nets[0]) for d in caps}
    for d in caps:
        other = (d.path, d.local[:-1] + "n")
        if d.local.endswith("p") and other in tops:
            e.delay_pairs.append((tops[(d.path, d.local)], tops[other]))
    return e


# ------------------------------------------------------------------ census

@dataclass
class Row:
    what: str
    measured: int
    expected: int

    @property
    def ok(self) -> bool:
        return self.measured == self.expected


def census(m: dict, e: Expect) -> list[Row]:
    """Layer census: polygon counts of the device layers (merged, in the flattened file) and
    the MOS gates inside each implant, each against the count the device types imply."""
    lay = m["layers"]
    g = m["gates"]
    n_kinds, p_kinds = ("nmos", "nsvt", "nvt"), ("pmos", "psvt")
    lvt = e.kinds("nmos", "pmos")
    nvt = e.kinds("nvt")
    return [
        Row("MOS gates (poly AND diff)", g["total"], e.mos),
        Row("gates inside LVTN 125/44 (low-Vt and native)", g["lvtn"], lvt + nvt),
        Row("LVTN 125/44 polygons (one per low-Vt/native finger)", lay.get("125/44", 0), lvt + nvt),
        Row("gates inside HVI 75/20 (3.3 V native)", g["hvi"], nvt),
        Row("HVI 75/20 polygons", lay.get("75/20", 0), nvt),
        Row("gates inside HVNTM 125/20", g["hvntm"], nvt),
        Row("HVNTM 125/20 polygons (one per native finger)", lay.get("125/20", 0), nvt),
        Row("gates inside NSDM 93/44 (nMOS)", g["nsdm"], e.kinds(*n_kinds)),
        Row("gates inside PSDM 94/20 (pMOS)", g["psdm"], e.kinds(*p_kinds)),
        Row("gates inside nwell 64/20 (pMOS)", g["nwell"], e.kinds(*p_kinds)),
        Row("gates inside HVTP 78/44 (no high-Vt device)", g["hvtp"], 0),
        Row("NPC 95/20 polygons (one per MOS finger's gate contact, one per xhigh_po unit)",
            lay.get("95/20", 0), e.mos + e.xhigh_units),
        Row("poly contacts outside NPC", m["npc"]["outside_npc"], 0),
        Row("URPM 79/20 polygons (one per xhigh_po unit)", lay.get("79/20", 0), e.xhigh_units),
        Row("poly resistor bodies (poly AND 66/13)", m["poly_res"]["bodies"], e.xhigh_units),
        Row("poly resistor bodies inside URPM", m["poly_res"]["in_urpm"], e.xhigh_units),
        Row("RPM 86/20 polygons (no high_po)", lay.get("86/20", 0), 0),
        Row("diffusion resistor bodies 65/13 (n-diffusion units)", lay.get("65/13", 0), e.nd_units),
        Row("CAPM 89/44 polygons (MIM units and dummies)", lay.get("89/44", 0),
            sum(e.mim_units.values()) + e.mim_dummies),
    ]


# ------------------------------------------------------------------ layout check

@dataclass
class CheckResult:
    problems: list[str] = field(default_factory=list)
    info: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.problems


def _is_dummy(gate: dict) -> bool:
    return gate["gate"] == GROUND and gate["left"] == GROUND and gate["right"] == GROUND


def _pair_row(ring: dict, block: dict) -> list[str]:
    """Problems of one transconductor's input-pair row: D, then per pair A B B A (gate nets of
    the schematic's pair, common centroid), then D."""
    row = ring["pair_row"]
    pairs = block["pairs"]
    n = 4 * len(pairs)
    name = block["name"]
    if len(row) < n + 2:
        return [f"{name}: input-pair row has {len(row)} gates, {n} pair units and 2 dummies expected"]
    out = []
    if not _is_dummy(row[0]):
        out.append(f"{name}: no dummy at the left end of the input-pair row (gate {row[0]['gate'] or '?'})")
    if not _is_dummy(row[n + 1]):
        out.append(f"{name}: no dummy at the right end of the input-pair row (gate {row[n + 1]['gate'] or '?'})")
    seen = []
    for j in range(len(pairs)):
        seg = row[1 + 4 * j: 5 + 4 * j]
        nets = [g["gate"] for g in seg]
        if any(_is_dummy(g) for g in seg):
            out.append(f"{name}: a dummy inside the input-pair row")
            continue
        if not (nets[0] == nets[3] and nets[1] == nets[2] and nets[0] != nets[1]):
            out.append(f"{name}: pair units {nets} are not A B B A")
            continue
        pair = next((p for p in pairs if set(p) == {nets[0], nets[1]}), None)
        if pair is None:
            out.append(f"{name}: pair units on {nets[0]}/{nets[1]}, not a pair of the schematic {pairs}")
            continue
        seen.append(pair)
        xa = (seg[0]["x"] + seg[3]["x"]) / 2
        xb = (seg[1]["x"] + seg[2]["x"]) / 2
        if abs(xa - xb) > 0.02:
            out.append(f"{name}: pair {pair} not common centroid ({xa:.3f} vs {xb:.3f} um)")
    if sorted(seen) != sorted(pairs):
        out.append(f"{name}: pairs drawn {seen}, schematic {pairs}")
    return out


def layout_check(m: dict, e: Expect) -> CheckResult:
    res = CheckResult()
    P = res.problems
    # guard rings: one closed ring per transconductor and one for the bias, every gate inside one
    rings = list(m["rings"])
    if m["gates_outside_rings"]:
        P.append(f"{m['gates_outside_rings']} MOS gates outside every closed guard ring")
    want = len(e.gm_blocks) + 1
    if len(rings) != want:
        P.append(f"{len(rings)} closed p-tap guard rings, {want} expected (one per transconductor and the bias)")
    for r in rings:
        if r["net"] != GROUND:
            P.append(f"guard ring around {r['hole_bbox']} on net {r['net'] or '(unnamed)'}, not {GROUND}")
    free = list(rings)
    for b in e.gm_blocks:
        # the ring of a transconductor: its lowest row holds the gates of the schematic's input pairs
        nets = {n for p in b["pairs"] for n in p}
        cand = [r for r in free if nets <= {g["gate"] for g in r["pair_row"]}]
        if not cand:
            P.append(f"{b['name']}: no closed guard ring around its input pairs {sorted(nets)} "
                     f"({b['gates']} gates)")
            continue
        best = min(cand, key=lambda r: (abs(r["gates"] - b["gates"]), len(_pair_row(r, b))))
        free.remove(best)
        if best["gates"] != b["gates"]:
            P.append(f"{b['name']}: {best['gates']} gates inside its guard ring, {b['gates']} in the schematic "
                     f"(with the 2 dummies)")
        P.extend(_pair_row(best, b))
    if not any(r["gates"] == e.bias_gates for r in free):
        P.append(f"bias: no closed guard ring around its {e.bias_gates} gates")
    # shield
    pieces = m["shield"]
    if not pieces:
        P.append("no metal5 shield")
    for s in pieces:
        if s["net"] != GROUND:
            P.append(f"shield piece {s['bbox']} not tied to {GROUND} (net {s['net'] or 'floating'}, {s['via4']} via4)")
    cover = {}
    for net in e.delay_nets:
        rec = m["nets"].get(net)
        if rec is None:
            P.append(f"delay net {net} not found in the GDS (no label)")
            continue
        un = {k: v["uncovered"] for k, v in rec.items() if v["uncovered"] > 0}
        cover[net] = {k: v["area"] for k, v in rec.items()}
        if un:
            P.append(f"shield misses {net}: " + ", ".join(
                f"{k} {v:.2f} um2 at {rec[k]['uncovered_bbox'][:2]}" for k, v in un.items()))
        if not rec["met3"]["area"] or not rec["capm"]["area"]:
            P.append(f"delay net {net}: no metal3 or no MIM top plate found")
    # MIM units per top-plate net, dummies on ground
    got = Counter(c["net"] for c in m["capm"])
    for net, k in sorted(e.mim_units.items()):
        if got.get(net, 0) != k:
            P.append(f"MIM units on {net}: {got.get(net, 0)} in the GDS, {k} in the schematic")
    if got.get(GROUND, 0) != e.mim_dummies:
        P.append(f"MIM dummies on {GROUND}: {got.get(GROUND, 0)}, {e.mim_dummies} drawn")
    other = {n: c for n, c in got.items() if n not in e.mim_units and n != GROUND}
    if other:
        P.append(f"MIM units on nets the schematic has no capacitor on: {other}")
    for p, n in e.delay_pairs:
        xp = [c["x"] for c in m["capm"] if c["net"] == p]
        xn = [c["x"] for c in m["capm"] if c["net"] == n]
        if xp and xn:
            span = max(xp + xn) - min(xp + xn)
            d = abs(sum(xp) / len(xp) - sum(xn) / len(xn))
            if d > 0.05 * span + 1e-9:
                P.append(f"MIM arrays {p}/{n}: centres {d:.2f} um apart (> 5 % of {span:.1f} um)")
    res.info = {"rings": len(rings), "gates_in_rings": sum(r["gates"] for r in rings),
                "shield": {"layer": "metal5", "pieces": len(pieces), "via4": sum(s["via4"] for s in pieces),
                           "nets": e.delay_nets, "areas_um2": cover},
                "mim_units": dict(sorted(got.items())),
                "pair_rows": len(e.gm_blocks)}
    return res


def check_file(gds: Path, plan: floorplan.Plan, work: Path) -> tuple[list[Row], CheckResult, dict]:
    """Census and layout check of the GDS file: (census rows, check result, measurements)."""
    e = expected(plan)
    m = measure(gds, work, e.delay_nets)
    return census(m, e), layout_check(m, e), m
