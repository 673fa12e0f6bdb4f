"""Whole-filter layout (obtau.layout.filter): sign-off of the generated layout and
planted faults that CI must catch. The schematic netlist comes from the session's
typical calibration (conftest `typical_build`), so nothing is skipped on a clean clone.
One flow run takes ~20 s here (Magic draw+extract+DRC+GDS+LEF ~8 s, KLayout ~8 s,
Netgen < 1 s)."""

import shutil
from pathlib import Path

import pytest

from obtau.layout import filter as F
from obtau.layout import klayout_drc, magic
from obtau.layout.cell import Shape
from obtau.layout.geometry import Rect

pytestmark = [
    pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                       reason="magic, netgen and klayout are needed"),
]


@pytest.fixture(scope="module")
def netlist(typical_build):
    p = Path(typical_build["build"]) / "sim" / "tt" / "obtau.spice"
    assert p.exists()
    return p


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("filter")


@pytest.fixture(scope="module")
def design(work, netlist):
    return F.design_pinned(netlist, work / "plan")


@pytest.fixture(scope="module")
def clean(design, work, netlist):
    w = work / "clean"
    w.mkdir()
    r = F.realize(design, w)
    L, removed = F.run_lvs(design, netlist, w)
    return w, r, L, removed


def test_magic_drc_clean(clean):
    _, r, _, _ = clean
    assert r["drc"].count == 0, r["drc"].rules


def test_klayout_drc_clean(clean):
    w = clean[0]
    k = klayout_drc.run(w / "obtau.gds", w / "klayout", top="obtau", threads=2)
    assert k.sections == ["FEOL", "BEOL", "OFFGRID-ANGLES"]
    assert k.count == 0, k.rules


def test_lvs_matches(clean, design):
    _, _, L, removed = clean
    assert L.match and not L.pin_mismatch, L.final
    assert len(removed) == len(design.plan.dummies)


def test_lvs_no_property_errors(clean):
    L = clean[2]
    assert not L.property_errors, L.property_details
    assert "Property errors were found." not in L.log_path.read_text()


def test_lef_pins_and_size(clean):
    """The LEF (Magic `lef write`) has exactly the schematic's pins, on metal4, and its
    SIZE is the layout's bounding box."""
    from obtau.layout import lef
    w, r, _, _ = clean
    pins, size = lef.pins_and_size(w / "obtau.lef")
    assert sorted(pins) == sorted(F.PORTS)
    assert all(layers == ["met4"] for layers in lef.read(w / "obtau.lef").pins.values())
    x1, y1, x2, y2 = r["bbox"]
    assert size == pytest.approx((x2 - x1, y2 - y1), abs=0.006)


def test_pex_nodeset_names_labelled_nets(clean):
    """Every node the post-layout nodeset sets exists in the extracted netlist."""
    import re
    text = (clean[0] / "obtau.pex.spice").read_text().lower()
    for node in re.findall(r"v\(xdut\.([^)]+)\)", F.pex_nodeset()):
        assert re.search(rf"(?<![\w/]){re.escape(node.lower())}(?![\w/])", text), node


def test_parasitics_and_pins(clean):
    w = clean[0]
    text = (w / "obtau.pex.spice").read_text()
    assert magic.count_parasitics(text).caps > 0
    head = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt obtau")][0]
    assert head.split()[2:] == F.PORTS


def test_layout_check(design):
    from obtau.layout import check
    c = check.run(design)
    assert c.ok, c.problems
    assert c.shield_info["layer"] == "metal5" and set(c.shield_info["nets"]) == set(design.plan.delay_nets)


def test_layout_check_catches_planted_faults(design):
    """The layout check fails on a design without its shield, and on one whose first
    transconductor lost a side of its guard ring."""
    from dataclasses import replace
    from obtau.layout import check
    c = check.run(replace(design, removed=("shield",)))
    assert not c.ok and any("shield misses" in p for p in c.problems), c.problems
    gm = design.plan.gm_blocks[0]
    c = check.run(replace(design, removed=(f"ring:{gm}:psubdiff:0",)))
    assert not c.ok and any(gm in p and "guard ring" in p for p in c.problems), c.problems


def test_area_meets_specification(clean):
    """The drawn bounding box (as Magic measures it) against the specification's area row."""
    from obtau import specification
    row = specification.rows()["area"]
    x1, y1, x2, y2 = clean[1]["bbox"]
    area = (x2 - x1) * (y2 - y1) / 1e6
    assert area > 0.05  # a whole filter, not an empty cell
    assert row.passes(area), f"area {area:.4f} mm2 against {row.kind} {row.limit}"


# ------------------------------------------------------------------ planted faults

def _lvs(design, work, netlist, name):
    w = work / name
    w.mkdir()
    F.realize(design, w, drc=False)
    return F.run_lvs(design, netlist, w)[0]


def test_delay_node_short_fails_lvs(design, work, netlist):
    """Short v1p to v1n of section 1 with a metal4 bar between their spine columns."""
    cols = design.chip.columns if "xxs1/v1p" in design.chip.columns else design.chip.rcolumns
    a, b = cols["xxs1/v1p"], cols["xxs1/v1n"]
    y = max(a.y1, b.y1) + 0.5
    bar = Shape("metal4", Rect(min(a.x, b.x), y, max(a.x, b.x), y + 0.4), "fault")
    from dataclasses import replace
    bad = replace(design, extra=[bar])
    assert not _lvs(bad, work, netlist, "short").match


def test_open_cmfb_fails_lvs(design, work, netlist):
    """Open the vcmfb net of one transconductor: drop every stub of it."""
    from dataclasses import replace
    bad = replace(design, removed=("stub:xxs1/xxa/vcmfb",))
    assert not _lvs(bad, work, netlist, "open").match


def test_mim_spacing_cut_fails_drc(design, work):
    """A metal3 piece within 1.34 um of a capm (capm.11) in the first capacitor array."""
    from dataclasses import replace
    it = next(i for pb in design.chip.blocks for i in pb.items if i.info.get("array"))
    sheet = next(s.rect for s in design.chip.shapes if s.tag == f"capsheet:{it.name}")  # placed
    piece = Shape("metal3", Rect(sheet.x1 - 0.9, sheet.cy, sheet.x1 - 0.5, sheet.cy + 1.0), "fault")
    bad = replace(design, extra=[piece])
    w = work / "mimcut"
    w.mkdir()
    r = F.realize(bad, w)
    assert r["drc"].count > 0


def test_the_make_layout_entry_point_runs(netlist, tmp_path):
    """`make layout` runs F.main: the whole flow end to end (DRC decks off here, checked above)."""
    assert F.main(["--netlist", str(netlist), "--out", str(tmp_path / "main"), "--no-klayout", "--no-lvs"]) == 0
    assert (tmp_path / "main" / "summary.json").exists()


def test_area_fault_fails_specification(design, work):
    """A stray metal1 piece 80 um beyond the right edge: Magic's bounding box grows and the
    area row no longer passes."""
    from dataclasses import replace
    from obtau import specification
    bb = design.chip.bbox
    piece = Shape("metal1", Rect(bb.x2 + 80.0, bb.y1, bb.x2 + 81.0, bb.y1 + 1.0), "fault")
    w = work / "areafault"
    w.mkdir()
    x1, y1, x2, y2 = F.realize(replace(design, extra=[piece]), w, drc=False)["bbox"]
    assert not specification.rows()["area"].passes((x2 - x1) * (y2 - y1) / 1e6)
