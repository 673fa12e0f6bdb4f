"""The whole filter `obtau`: layout from the schematic netlist, sign-off of the written GDS, summary.

    python -m obtau.layout.filter [--netlist PATH] [--out DIR] [--no-klayout] [--no-lvs] [--no-rc]

Steps (each timed): kit cell geometry (one Magic run) -> floorplan (row width searched
over ROW_WIDTHS for the smallest bounding box, blocks split in two stacks of equal
height) + routing + shield (Python) -> Magic session 1: draw, save, write the GDS and the LEF
(nothing else: after `drc check` Magic dropped URPM and HVNTM from `gds write`) -> Magic
session 2 on the GDS file read back from disk: extraction (LVS netlist, netlist with coupling
caps) and drc(full), and a session of its own for the netlist with R and C (extresist ->
obtau.rc.spice, see extract_rc; --no-rc leaves it out) -> PNG (KLayout) -> KLayout
sky130A_mr.drc (feol, beol, offgrid) on the file -> Netgen LVS of the file's extraction against the schematic netlist (+ the layout's
dummies, see below) -> layer census and layout check of the file (gdscheck.py, KLayout's
database) -> summary.json, which names the checked file (path, size, SHA-256). Without --out
(`make layout`) the area goes to the specification check and the LEF to views/obtau.lef.

Resistors with m>1 are drawn as m parallel copies (Netgen's sky130 setup adds the
widths of parallel resistors, and multiplies the schematic's w by m).
Internal nets named by the schematic's nodeset carry labels (net_label), so the flat
extracted netlist has them by name; pex_nodeset() gives the nodeset for it.

LVS schematic: the schematic netlist unchanged. LVS layout netlist: the dummies (MOS
with d=g=s=b on one net, MIM units with both plates on one net; Netgen does not drop
shorted devices) are removed and their number must equal the number the generator
drew. Magic names an xhigh_po resistor by its width bin
(`sky130_fd_pr__res_xhigh_po_5p73`, no w written: the kit draws only its five widths,
kit.xhigh_generator); the copy given to Netgen calls it `sky130_fd_pr__res_xhigh_po w=5.73`
like the schematic. The simulation netlist
(obtau.pex.spice) gets the same name, so that it simulates with the same corner-composed model.
"""

from __future__ import annotations

import argparse
import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import flow, floorplan, gdscheck, klayout_drc, lef, lvs, magic, parasitics, rcx, rows, shield
from .cell import Shape
from .geometry import snap

TOP = "obtau"
PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "en", "vcm", "trim0", "trim1", "trim2", "trim3"]
LEFT = ["bias", "s1_a", "s1_b", "s1_c", "s1_caps"]
RIGHT = ["s2_a", "s2_b", "s2_c", "s2_caps"]


def default_netlist() -> Path:
    from ..benches import ngspice  # the build folder ($OBTAU_BUILD, default build/)
    return ngspice.BUILD / "sim" / "tt" / "obtau.spice"


def default_out() -> Path:
    from ..benches import ngspice
    return ngspice.BUILD / "layout" / TOP


@dataclass
class Design:
    plan: floorplan.Plan
    chip: rows.Chip
    shield: shield.Shield
    extra: list[Shape] = field(default_factory=list)  # planted shapes (tests)
    removed: tuple[str, ...] = ()  # tag prefixes of removed shapes (tests)
    row_w: float = 0.0  # the floorplan chosen: row width and each block's stack (0 left, 1 right)
    sides: tuple[int, ...] = ()

    def shapes(self) -> list[Shape]:
        out = [s for s in self.chip.shapes + self.shield.shapes
               if not any(s.tag.startswith(p) for p in self.removed)]
        return out + list(self.extra)

    def tcl(self) -> str:
        chip = rows.Chip(self.chip.blocks, self.chip.columns, self.shapes(), self.chip.pins,
                         self.chip.insts, self.chip.bbox, self.chip.rcolumns)
        return rows.chip_tcl(chip, TOP) + self.labels_tcl()

    def labels_tcl(self) -> str:
        """Net-name labels (not ports) on a metal3 track of every internal net the
        nodeset names, so the extracted netlist calls them `net_label(...)`, and of the bias
        lines (rcx.BIAS_LINES), so that the netlist with resistance names them."""
        out = []
        tracks = {}
        for s in self.chip.shapes:
            if s.tag.startswith("track:") and s.layer == "metal3":
                tracks.setdefault(s.tag.split(":")[1], s.rect)
        nets = {n for dv in self.plan.devices for n in dv.nets}
        for net in NODESET_NETS(self.plan) + [n for n in rcx.BIAS_LINES if n in nets]:
            r = tracks.get(net)
            if r is None:
                raise rows.RouteError(f"net {net} has no track to label")
            x = snap(r.x1 + 0.2)
            out.append(f"box {x:.3f}um {r.y1:.3f}um {x + 0.1:.3f}um {r.y2:.3f}um")
            out.append(f"label {net_label(net)} FreeSans 0.1um 0 0 0 c metal3")
        return "\n".join(out) + "\n"


def net_label(net: str) -> str:
    """Layout label of a flat net name (xxs1/xxa/vcmfb -> xxs1_xxa_vcmfb)."""
    return net.replace("/", "_")


def NODESET_NETS(plan: floorplan.Plan) -> list[str]:
    """Flat names of the internal nets the schematic's nodeset sets (top.nodeset)."""
    from ..cells import top
    nets = {n for d in plan.devices for n in d.nets}
    out = []
    for m in re.finditer(r"v\(xdut\.([^)]+)\)", top.nodeset(inst="xdut")):
        n = m.group(1).replace(".", "/")
        if n not in nets:
            raise ValueError(f"nodeset net {n} not in the layout's netlist")
        out.append(n)
    return out


def pex_nodeset(inst: str = "xdut", **kw) -> str:
    """The schematic's nodeset (cells.top.nodeset) for the extracted flat netlist: the
    hierarchical node xdut.xxs1.xxa.vcmfb is the labelled net xdut.xxs1_xxa_vcmfb."""
    from ..cells import top
    text = top.nodeset(inst=inst, **kw)
    return re.sub(rf"v\({re.escape(inst)}\.([^)]+)\)",
                  lambda m: f"v({inst}.{net_label(m.group(1).replace('.', '/'))})", text)


ROW_WIDTHS = tuple(90.0 + 2.5 * k for k in range(45))  # 90 .. 200 um
MAX_ASPECT = 2.2  # height / width of the chip


def _stacks(plan: floorplan.Plan, sides: tuple[int, ...] | None = None) -> tuple[list, list, tuple[int, ...]]:
    """Split the blocks in two stacks of about equal height (bias at the bottom left;
    within a stack the blocks keep the netlist order), or as `sides` says."""
    import itertools
    names = [b.name for b in plan.blocks]
    if sides is None or len(sides) != len(names):
        g = rows.spine_nets(plan.blocks, PORTS)
        h = {(b.name, k): rows.place_block(b, 0.0, 0.0, g, "LR"[k]).outline.height + 2.0
             for b in plan.blocks for k in (0, 1)}
        best = None
        for mask in itertools.product((0, 1), repeat=len(names) - 1):
            side = (0,) + mask
            hl = sum(h[n, 0] for n, s_ in zip(names, side) if s_ == 0)
            hr = sum(h[n, 1] for n, s_ in zip(names, side) if s_ == 1)
            if best is None or max(hl, hr) < best[0]:
                best = (max(hl, hr), side)
        sides = best[1]
    by = {b.name: b for b in plan.blocks}
    return ([by[n] for n, s_ in zip(names, sides) if s_ == 0],
            [by[n] for n, s_ in zip(names, sides) if s_ == 1], tuple(sides))


def design(netlist: Path, work: Path, row_w: float | None = None, sides: tuple[int, ...] | None = None) -> Design:
    """Floorplan at row width `row_w` (and stacks `sides`), or the smallest bounding box over
    ROW_WIDTHS.  The back-annotation pins the floorplan so that the routing it measured stays."""
    protos = None
    best = None
    for w in ([row_w] if row_w else ROW_WIDTHS):
        plan = floorplan.make_plan(netlist, work / "kit", row_w=w, protos=protos)
        protos = plan.protos
        left, right, side = _stacks(plan, sides)
        chip = rows.assemble(left, right, PORTS)
        a = chip.bbox.width * chip.bbox.height
        if chip.bbox.height > MAX_ASPECT * chip.bbox.width and row_w is None:
            continue
        if best is None or a < best[0]:
            best = (a, plan, chip, w, side)
    _, plan, chip, w, side = best
    targets = delay_shapes(plan, chip)
    vss = chip.columns["vss"]
    sh = shield.build(targets, rows.Rect(vss.x - vss.width / 2, vss.y1, vss.x + vss.width / 2, vss.y2),
                      (chip.bbox.x1, chip.bbox.y1))
    return Design(plan, chip, sh, row_w=w, sides=side)


def design_pinned(netlist: Path, work: Path) -> Design:
    """The design on the floorplan the back-annotation measured (cells/route_caps.toml), if any."""
    from ..cells import top

    fp = top.floorplan()
    return design(netlist, work, fp.get("row_w"), tuple(fp["sides"]) if "sides" in fp else None)


def delay_shapes(plan: floorplan.Plan, chip: rows.Chip) -> list[tuple[str, rows.Rect]]:
    """Every drawn shape of a delay net, the capacitor arrays of those nets and the CMFB
    capacitor pairs whose bottom plates are on them (found unshielded by the GDS check)."""
    nets = set(plan.delay_nets)
    out = []
    for s in chip.shapes:
        parts = s.tag.split(":")
        if len(parts) >= 2 and parts[1] in nets and parts[0] in (
                "track", "col", "stub", "via2", "via3", "capstrap", "captab", "capbus", "capexit"):
            out.append((parts[1], s.rect))
    for pb in chip.blocks:
        for it in pb.items:
            if it.info.get("array") and (it.info["p"] in nets or it.info["n"] in nets):
                out.append((it.info["p"], it.bbox))
            # a transconductor's CMFB capacitor pair: its bottom plates (metal3) are the outputs
            bots = [n for n in it.info.get("bottoms", ()) if n in nets]
            if bots:
                out.append((bots[0], it.bbox))
    return out


def lvs_schematic(netlist: Path, plan: floorplan.Plan, out: Path) -> Path:
    text = netlist.read_text()
    lines = [f"xdummy{k} vss vss vss vss {d.model} w={d.w:g} l={d.l:g} nf=1 m=1"
             if "cap_mim" not in d.model else f"xdummycap{k} vss vss {d.model} w={d.w:g} l={d.l:g} m=1"
             for k, d in enumerate(plan.dummies)]
    m = list(re.finditer(r"^\.SUBCKT\s+obtau\b.*?^\.ENDS", text, re.M | re.S | re.I))
    if not m:
        raise ValueError("no .SUBCKT obtau in the netlist")
    blk = m[-1]
    body = blk.group(0)
    new = body[: body.rfind(".ENDS")] + "* dummies drawn by the layout generator\n" + "\n".join(lines) + "\n.ENDS"
    out.write_text(text[: blk.start()] + new + text[blk.end():])
    return out


NODES = {"sky130_fd_pr__cap_mim_m3_1": 2}


def xhigh_by_width(text: str) -> str:
    """Magic names an xhigh_po of a kit width by its width bin (`..._res_xhigh_po_5p73`, no w
    written); name it `sky130_fd_pr__res_xhigh_po w=5.73` as the schematic does."""
    from .kit import XHIGH_WIDTHS
    for w, tag in XHIGH_WIDTHS.items():
        text = re.sub(rf"sky130_fd_pr__res_xhigh_po_{tag}(\s)", rf"sky130_fd_pr__res_xhigh_po w={w:g}\1", text)
    return text


def lvs_layout_netlist(src: Path, out: Path) -> tuple[Path, list[str]]:
    """Copy of the extracted netlist for Netgen: the w=0.69 xhigh_po class renamed, and
    the dummies (devices with every terminal on one net) taken out; the caller checks
    their number against the generator's dummy list."""
    text = re.sub(r"\n\+", " ", src.read_text())
    text = xhigh_by_width(text)
    kept, removed = [], []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 3:
            model = next((t for t in tok[1:] if t.startswith("sky130_fd_pr__")), None)
            if model:
                n = NODES.get(model, 4 if "fet" in model else 0)
                nodes = tok[1:1 + n]
                if n and len(set(nodes)) == 1:
                    removed.append(f"{model} {' '.join(t for t in tok if t.startswith(('w=', 'l=')))}")
                    continue
        kept.append(line)
    out.write_text("\n".join(kept) + "\n")
    return out, removed


def realize(d: Design, work: Path, name: str = "layout", drc: bool = True, pex: bool = True,
            signoff: bool = True) -> dict:
    """Two Magic sessions. The first draws the design, saves it (.mag in work/draw) and writes
    the GDS and the LEF; nothing else happens in it (Magic dropped URPM and HVNTM from a
    `gds write` that followed `drc check`). The second (signoff_gds) reads that GDS file back
    from disk and extracts and checks it: what is signed off is the delivered file."""
    work = Path(work)
    draw = work / "draw"
    if draw.exists():
        shutil.rmtree(draw)
    parts = [d.tcl(), magic.save(TOP), magic.write_gds(TOP, f"{TOP}.gds"), lef.write_tcl(TOP)]
    t = time.time()
    res = magic.run(magic.script(*parts), draw, name=name, timeout=3600)
    out = {"magic_draw_s": round(time.time() - t, 1), "log": res.log}
    for f in (f"{TOP}.gds", f"{TOP}.lef"):
        if not (draw / f).exists():
            raise magic.MagicError(f"Magic did not write {f}; log tail:\n{res.log[-3000:]}")
        shutil.move(draw / f, work / f)
    out["bbox"] = lef.parse_bbox(res.log)
    if signoff:
        out.update(signoff_gds(work / f"{TOP}.gds", work, drc=drc, pex=pex))
    return out


def signoff_gds(gds: Path, work: Path, drc: bool = True, pex: bool = True) -> dict:
    """Magic on the GDS file `gds` as it is on disk, in sessions of their own: extraction (LVS
    netlist and netlist with coupling C, written to work/) and, side by side with it, the full
    DRC (`drc listall why`). Each session reads the file and draws nothing."""
    from concurrent.futures import ThreadPoolExecutor

    work = Path(work)
    src = str(Path(gds).resolve())
    fromgds, drcdir = work / "fromgds", work / "fromgds_drc"
    for f in (fromgds, drcdir):
        if f.exists():
            shutil.rmtree(f)
    t = time.time()
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_ext = ex.submit(magic.run, magic.signoff_gds(src, TOP, drc=False, pex=pex), fromgds, "signoff", 3600)
        f_drc = ex.submit(magic.run, magic.script(magic.read_gds(src, TOP), magic.drc_full(TOP)), drcdir,
                          "drc", 3600) if drc else None
        res = f_ext.result()
        res_drc = f_drc.result() if f_drc else None
    out: dict = {"magic_gds_s": round(time.time() - t, 1), "gds": src, "signoff_log": res.log}
    for f in [f"{TOP}.lvs.spice"] + ([f"{TOP}.pex.spice"] if pex else []):
        (work / f).unlink(missing_ok=True)
        if not (fromgds / f).exists():
            raise magic.MagicError(f"Magic did not extract {f} from {gds}; log tail:\n{res.log[-3000:]}")
        shutil.move(fromgds / f, work / f)
    if pex:
        # the simulation copy names the xhigh_po by the class the schematic uses, so that both
        # netlists take the same (continuous, corner-composed) resistor model
        p = work / f"{TOP}.pex.spice"
        p.write_text(xhigh_by_width(p.read_text()))
    if res_drc is not None:
        out["drc"] = magic.parse_drc(res_drc.log)
    return out


def nodeset_nodes(inst: str = "xdut") -> list[str]:
    """The extracted netlist's nodes pex_nodeset() sets (inside the instance)."""
    return re.findall(rf"v\({re.escape(inst)}\.([^)]+)\)", pex_nodeset(inst))


def extract_rc(gds: Path, work: Path, all_nets: bool = False) -> dict:
    """The netlist with parasitic R and C (with coupling C) of the GDS file as it is on disk, a
    drop-in for obtau.pex.spice: Magic's extresist in a session of its own (flow.extract_rc), the
    xhigh_po named as in the simulation copy, then rcx.reduce (the parasitic nodes no device, pin
    or nodeset touches eliminated; exact at DC). Resistance is kept on rcx.kept_nets (delay nodes,
    section outputs, bias lines, vdd, vss, the kit resistors' nets); every other net is one node
    again as in obtau.pex.spice (`all_nets`: kept everywhere, about twice the simulation time).
    Written as work/obtau.rc.spice; the subcircuit's name and port order, every port and every
    nodeset node are checked. The capacitors are those of the C-only netlist of the same
    extraction (rcx.restore_caps: extresist's own count the coupling twice), so every net's
    capacitance to each other net and to vss is the C-only one, only spread over its sub-nodes."""
    work = Path(work)
    t = time.time()
    raw = flow.extract_rc(TOP, work, gds=gds)
    out: dict = {"magic_extresist_s": round(time.time() - t, 1)}
    if raw is None:
        log = (work / "rc" / "extresist.magic.txt")
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise magic.MagicError(f"extresist wrote no netlist from {gds}; log tail:\n{tail}")
    text = xhigh_by_width(raw.read_text())
    ports = magic.subckt_ports(text, TOP)
    if ports != PORTS:
        raise magic.MagicError(f"extresist netlist ports {ports} != {PORTS}")
    t = time.time()
    # extresist counts the coupling twice (once spread over the sub-nodes as capacitance to vss):
    # the capacitors are those of the same session's netlist with C only, the ground ones spread
    # over each net's sub-nodes by extresist's weights (rcx.restore_caps, magic.extract_rc)
    c_only = (raw.parent / f"{TOP}.c.spice").read_text()
    raw_total = sum(c for _, _, c in rcx.parse(text).caps)
    out["extresist"] = rcx.counts(text).__dict__  # as Magic wrote it
    text = rcx.restore_caps(text, c_only)
    out["cap_total_fF"] = {"extresist": round(raw_total * 1e15, 1),
                           "c_only": round(sum(c for _, _, c in rcx.parse(c_only).caps) * 1e15, 1),
                           "restored": round(sum(c for _, _, c in rcx.parse(text).caps) * 1e15, 1)}
    keep = set(nodeset_nodes())
    kept = rcx.kept_nets(text)
    red = rcx.reduce(text, keep=keep, lump=None if all_nets else (lambda n: n not in kept))
    out["resistance_on"] = "every net" if all_nets else sorted(kept)
    out["reduce_s"] = round(time.time() - t, 1)
    missing = rcx.unconnected(red, PORTS + sorted(keep))
    if missing:
        raise magic.MagicError(f"the netlist with resistance leaves {missing} unconnected")
    path = work / f"{TOP}.rc.spice"
    path.write_text(red)
    out["reduced"] = rcx.counts(red).__dict__
    out["path"] = str(path)
    return out


def run_lvs(d: Design, netlist: Path, work: Path) -> tuple[lvs.LvsResult, list[str]]:
    """LVS against the schematic netlist as is; the layout's dummies are removed from the
    layout netlist (adding them to the schematic instead made Netgen 1.5.321 report
    resistor widths x8 after merging the parallel dummies)."""
    lay, removed = lvs_layout_netlist(work / f"{TOP}.lvs.spice", work / f"{TOP}.lvs_netgen.spice")
    return lvs.run(lay, TOP, netlist, TOP, work / "lvs", timeout=3600), removed


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m obtau.layout.filter")
    ap.add_argument("--netlist", type=Path, default=None)
    ap.add_argument("--out", type=Path, default=None)
    ap.add_argument("--no-klayout", action="store_true")
    ap.add_argument("--no-lvs", action="store_true")
    ap.add_argument("--no-rc", action="store_true", help="leave out the netlist with resistance (obtau.rc.spice)")
    ap.add_argument("--rc-all-nets", action="store_true",
                    help="resistance on every net in obtau.rc.spice (default: rcx.kept_nets)")
    ap.add_argument("--free-floorplan", action="store_true",
                    help="search the floorplan instead of the one the back-annotation was made with")
    a = ap.parse_args(argv)
    netlist = a.netlist or default_netlist()
    work = a.out or default_out()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    times: dict[str, float] = {}
    t = time.time()
    d = design_pinned(netlist, work) if not a.free_floorplan else design(netlist, work)
    times["plan_s"] = round(time.time() - t, 1)
    r = realize(d, work, signoff=False)
    times["magic_draw_gds_lef_s"] = r["magic_draw_s"]
    gds = work / f"{TOP}.gds"
    checked = checked_file(gds)
    # the checks of the file are independent of each other: Magic (extraction, drc(full)), KLayout's
    # deck, the GDS census and layout check, and the picture run side by side
    from concurrent.futures import ThreadPoolExecutor

    def timed(key: str, fn):
        t0 = time.time()
        try:
            return fn()
        finally:
            times[key] = round(time.time() - t0, 1)

    def picture() -> str:
        try:
            return str(lef.picture(gds, work / f"{TOP}.png"))
        except (RuntimeError, OSError, subprocess.SubprocessError) as e:
            return f"failed: {e}"

    def rc() -> dict:
        try:
            return extract_rc(gds, work, all_nets=a.rc_all_nets)
        except magic.MagicError as e:
            return {"error": str(e)}

    with ThreadPoolExecutor(max_workers=5) as ex:
        f_magic = ex.submit(timed, "magic_from_gds_extract_drc_s", lambda: signoff_gds(gds, work))
        f_rc = None if a.no_rc else ex.submit(timed, "magic_from_gds_extresist_s", rc)
        f_kl = None if a.no_klayout else ex.submit(
            timed, "klayout_s", lambda: klayout_drc.run(gds, work / "klayout", top=TOP, threads=2, timeout=3600))
        f_chk = ex.submit(timed, "gds_check_s", lambda: gdscheck.check_file(gds, d.plan, work / "gdscheck"))
        f_png = ex.submit(timed, "picture_s", picture)
        r.update(f_magic.result())
        k = f_kl.result() if f_kl else None
        cen, c, _m = f_chk.result()
        png = f_png.result()
        rc_out = f_rc.result() if f_rc else None
    checked["unchanged_by_the_checks"] = checked_file(gds)["sha256"] == checked["sha256"]
    summary: dict = {"cell": TOP, "netlist": str(netlist), "gds": str(gds), "checked_file": checked,
                     "floorplan": {"row_w": d.row_w, "sides": list(d.sides)}}
    summary["magic_drc"] = {"count": r["drc"].count, "rules": r["drc"].rules, "on": checked["path"],
                            "how": "gds read, drc style drc(full), drc check, drc listall why"}
    x1, y1, x2, y2 = r["bbox"]  # as Magic measures the drawn cell
    bb = rows.Rect(x1, y1, x2, y2)
    summary["area_mm2"] = round(bb.width * bb.height / 1e6, 5)
    if a.out is None:  # the block's own layout: its area is a specification row
        from ..signoff import check as spec_check

        spec_check.write("layout", [{"row": "area", "value": summary["area_mm2"], "typical": True,
                                "condition": f"layout bounding box {bb.width:.1f} x {bb.height:.1f} um"}])
    summary["bbox_um"] = [bb.x1, bb.y1, bb.x2, bb.y2]
    lf = lef.read(work / f"{TOP}.lef")
    summary["lef"] = {"path": str(work / f"{TOP}.lef"), "size_um": list(lf.size), "pins": lf.pins,
                      "obstruction_layers": lf.obstruction_layers}
    if a.out is None:  # the block's own layout: refresh the committed view (views/obtau.lef)
        summary["lef"]["view"] = str(lef.commit_view(work / f"{TOP}.lef"))
    summary["png"] = png
    pex_text = (work / f"{TOP}.pex.spice").read_text()
    par = magic.count_parasitics(pex_text)
    delay = parasitics.net_totals(pex_text, [net_label(n) for n in d.plan.delay_nets])
    summary["parasitics"] = {"caps": par.caps, "zero_valued_caps": par.zero, "cap_total_fF": round(par.cap_total_f * 1e15, 2),
                             "delay_nodes_fF": {n: round(c * 1e15, 2) for n, c in delay.items()},
                             "extracted_from": checked["path"]}
    summary["pex_netlist"] = str(work / f"{TOP}.pex.spice")
    if rc_out is not None:
        summary["rc"] = {**rc_out, "extracted_from": checked["path"]}
    if k is not None:
        summary["klayout_drc"] = {"count": k.count, "rules": k.rules, "sections": k.sections, "on": checked["path"]}
    if not a.no_lvs:
        t = time.time()
        L, removed = run_lvs(d, netlist, work)
        times["lvs_s"] = round(time.time() - t, 1)
        dummies_ok = len(removed) == len(d.plan.dummies)
        widths = lvs.mos_width_mismatches(netlist.read_text(), (work / f"{TOP}.lvs.spice").read_text(), TOP)
        summary["lvs"] = {"clean": L.clean and dummies_ok and not widths, "match": L.match, "mos_widths": widths,
                          "property_errors": L.property_errors, "pin_mismatch": L.pin_mismatch,
                          "final": L.final, "log": str(L.log_path),
                          "dummies_removed": len(removed), "dummies_drawn": len(d.plan.dummies),
                          "layout": f"extracted by Magic from {checked['path']}"}
    census_ok = all(row.ok for row in cen)
    summary["layer_census"] = {"ok": census_ok, "on": checked["path"],
                               "rows": [{"what": row.what, "measured": row.measured, "expected": row.expected}
                                        for row in cen]}
    summary["layout_check"] = {"ok": c.ok, "problems": c.problems, "on": checked["path"], **c.info}
    summary["times_s"] = times
    (work / "summary.json").write_text(json.dumps(summary, indent=1, default=str))
    print(f"checked file {checked['path']} ({checked['bytes']} bytes, sha256 {checked['sha256'][:16]}...)")
    print(f"Magic DRC    {summary['magic_drc']['count']} {summary['magic_drc']['rules'] or ''}")
    if "klayout_drc" in summary:
        print(f"KLayout DRC  {summary['klayout_drc']['count']} {summary['klayout_drc']['rules'] or ''}")
    if "lvs" in summary:
        print(f"LVS          clean={summary['lvs']['clean']} ({summary['lvs']['final'].strip()}; MOS widths exact: "
              f"{'yes' if not summary['lvs']['mos_widths'] else summary['lvs']['mos_widths']})")
    print(f"area         {summary['area_mm2']} mm^2  ({bb.width:.1f} x {bb.height:.1f} um)")
    print(f"parasitics   {par.caps} non-zero C ({summary['parasitics']['cap_total_fF']} fF; {par.zero} zero-valued "
          f"not counted); delay nodes {summary['parasitics']['delay_nodes_fF']} fF")
    if rc_out is not None:
        print("R+C          " + (f"{rc_out['reduced']['resistors']} R, {rc_out['reduced']['caps']} C, "
                                 f"{rc_out['reduced']['nodes']} nodes ({rc_out['path']}; extresist wrote "
                                 f"{rc_out['extresist']['resistors']} R)" if "error" not in rc_out
                                 else f"FAILED: {rc_out['error'][:300]}"))
    print(f"census       ok={census_ok} " + "; ".join(f"{row.what}: {row.measured} != {row.expected}"
                                                   for row in cen if not row.ok))
    print(f"check        ok={c.ok} {c.problems or ''}")
    print(f"times        {times}")
    print(f"summary      {work / 'summary.json'}")
    ok = (checked["unchanged_by_the_checks"] and summary["magic_drc"]["count"] == 0
          and summary.get("klayout_drc", {"count": 0})["count"] == 0
          and summary.get("lvs", {"clean": True})["clean"] and c.ok and census_ok and par.caps > 0
          and (rc_out is None or "error" not in rc_out))
    return 0 if ok else 1


def checked_file(gds: Path) -> dict:
    """The GDS file the sign-off reads: path, size and SHA-256."""
    import hashlib

    data = Path(gds).read_bytes()
    return {"path": str(Path(gds).resolve()), "bytes": len(data), "sha256": hashlib.sha256(data).hexdigest()}


if __name__ == "__main__":
    raise SystemExit(main())
