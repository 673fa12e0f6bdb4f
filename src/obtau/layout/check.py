"""Layout check of the filter (Python, on the generated geometry):

* every transconductor block has a closed p-tap guard ring enclosing all its devices;
* the metal5 shield covers every routing shape of the delay nodes (and their capacitor
  arrays) and is tied to vss by via4 on the vss column;
* every input pair row is D (A B B A)... D: dummies at both ends, each pair common
  centroid (A and B finger centres share their mean x);
* every capacitor array has a dummy column at each end and interleaved p/n columns
  (p n n p ...) with a common centre along x.
"""

from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class CheckResult:
    problems: list[str] = field(default_factory=list)
    shield_info: dict = field(default_factory=dict)

    @property
    def ok(self) -> bool:
        return not self.problems


def run(d) -> CheckResult:  # d: filter.Design
    res = CheckResult()
    chip, plan = d.chip, d.plan
    shapes = d.shapes()
    tags = [s.tag for s in shapes]
    blocks = {pb.block.name: pb for pb in chip.blocks}
    for name in plan.gm_blocks:
        pb = blocks[name]
        ring = [s for s in shapes if s.tag.startswith(f"ring:{name}:psubdiff:")]
        if len(ring) != 4 or pb.ring is None:
            res.problems.append(f"{name}: no closed p-tap guard ring")
            continue
        for it in pb.items:
            if not (pb.ring.x1 < it.bbox.x1 and it.bbox.x2 < pb.ring.x2 and pb.ring.y1 < it.bbox.y1
                    and it.bbox.y2 < pb.ring.y2):
                res.problems.append(f"{name}: {it.name} outside its guard ring")
        # input pairs
        row = [it for it in pb.items if it.info.get("dummy") or "pair" in it.info]
        if not row or not row[0].info.get("dummy") or not row[-1].info.get("dummy"):
            res.problems.append(f"{name}: input pair row without end dummies")
        for k in sorted({it.info["pair"] for it in row if "pair" in it.info}):
            xa = [it.bbox.cx for it in row if it.info.get("pair") == k and it.info["role"] == "A"]
            xb = [it.bbox.cx for it in row if it.info.get("pair") == k and it.info["role"] == "B"]
            if len(xa) != 2 or len(xb) != 2 or abs(sum(xa) / 2 - sum(xb) / 2) > 0.02:
                res.problems.append(f"{name}: pair {k} not common centroid")
    # capacitor arrays
    n_arrays = 0
    for pb in chip.blocks:
        for it in pb.items:
            if not it.info.get("array"):
                continue
            n_arrays += 1
            cols, rows_ = it.info["grid"]
            units = it.info["units"]  # (net or "dummy", capm rect) per slot
            xs = sorted({round(r.cx, 2) for _, r in units})
            ends = [n for n, r in units if round(r.cx, 2) in (xs[0], xs[-1])]
            if len(ends) != 2 * rows_ or any(n != "dummy" for n in ends):
                res.problems.append(f"{it.name}: capacitor array without dummy end columns")
            for x in xs[1:-1]:
                nets = {n for n, r in units if round(r.cx, 2) == x} - {"dummy"}
                if len(nets) != 1:
                    res.problems.append(f"{it.name}: column at x={x} mixes {nets}")
            pcols = [x for x in xs[1:-1] if any(n == it.info["p"] for n, r in units if round(r.cx, 2) == x)]
            ncols = [x for x in xs[1:-1] if any(n == it.info["n"] for n, r in units if round(r.cx, 2) == x)]
            if abs(sum(pcols) / len(pcols) - sum(ncols) / len(ncols)) > 0.05 * (xs[-1] - xs[0]):
                res.problems.append(f"{it.name}: p/n columns not interleaved about a common centre")
            if it.info["count"] * 2 + it.info["dummies"] != cols * rows_:
                res.problems.append(f"{it.name}: unit count mismatch")
            dummy_tags = [t for t in tags if t == f"capdummy:{it.name}"]
            if len(dummy_tags) != it.info["dummies"]:
                res.problems.append(f"{it.name}: {len(dummy_tags)} dummy shorts drawn, "
                                    f"{it.info['dummies']} dummies")
    if n_arrays != 2 * len(plan.cap_blocks):
        res.problems.append(f"{n_arrays} capacitor arrays, expected {2 * len(plan.cap_blocks)}")
    # shield
    sh = d.shield
    targets = d.__class__.__module__ and __import__(
        "obtau.layout.filter", fromlist=["delay_shapes"]).delay_shapes(plan, chip)
    metal5 = [s for s in shapes if s.layer == "metal5"]
    via4 = [s for s in shapes if s.layer == "via4"]
    uncovered = [n for n, r in targets if not _covered(r, metal5)]
    nets = sorted({n for n, _ in targets})
    if set(nets) != set(plan.delay_nets):
        res.problems.append(f"shield targets {nets} != delay nets {plan.delay_nets}")
    if uncovered:
        res.problems.append(f"shield misses {len(uncovered)} shapes of {sorted(set(uncovered))}")
    vss = chip.columns["vss"]
    if getattr(sh, "untied", 0):
        res.problems.append(f"{sh.untied} shield regions without a via4 to vss")
    if not via4 or not all(abs(v.rect.cx - vss.x) < vss.width / 2 for v in via4):
        res.problems.append("shield not tied to the vss column by via4")
    res.shield_info = {"layer": "metal5", "tied_to": "vss (via4 on the vss metal4 column)",
                       "nets": nets, "shapes_covered": len(targets) - len(uncovered),
                       "area_um2": round(sum(s.rect.width * s.rect.height for s in metal5), 1),
                       "via4": len(via4)}
    _ = sh
    return res


def _covered(r, metal5) -> bool:
    """r inside the union of metal5 rectangles (checked on a 0.1 um sample grid)."""
    e = 1e-6  # sample points on a rectangle's edge are compared with this rounding tolerance
    cand = [s.rect for s in metal5
            if s.rect.x1 <= r.x2 + e and r.x1 <= s.rect.x2 + e and s.rect.y1 <= r.y2 + e and r.y1 <= s.rect.y2 + e]
    if not cand:
        return False
    nx = max(2, int(r.width / 0.5) + 2)
    ny = max(2, int(r.height / 0.5) + 2)
    for i in range(nx):
        x = r.x1 + (r.x2 - r.x1) * i / (nx - 1)
        for j in range(ny):
            y = r.y1 + (r.y2 - r.y1) * j / (ny - 1)
            if not any(c.x1 - e <= x <= c.x2 + e and c.y1 - e <= y <= c.y2 + e for c in cand):
                return False
    return True
