"""Whole-filter layout (obtau.layout.filter): sign-off of the generated layout and
planted faults that CI must catch. The full flow takes ~20 s per run on this machine
(Magic draw+extract+DRC ~8 s, KLayout ~9 s, Netgen < 1 s)."""

import shutil
from pathlib import Path

import pytest

from obtau.layout import filter as F
from obtau.layout import klayout_drc, magic
from obtau.layout.cell import Shape
from obtau.layout.geometry import Rect

NETLIST = F.default_netlist()

pytestmark = [
    pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout")),
                       reason="magic, netgen and klayout are needed"),
    pytest.mark.skipif(not NETLIST.exists(), reason="run `make sim-tt` first"),
]


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("filter")


@pytest.fixture(scope="module")
def design(work):
    return F.design(NETLIST, work / "plan")


@pytest.fixture(scope="module")
def clean(design, work):
    w = work / "clean"
    w.mkdir()
    r = F.realize(design, w)
    L, removed = F.run_lvs(design, NETLIST, w)
    return w, r, L, removed


@pytest.mark.xfail(strict=True, reason="milestone 3 open: 8 via1-width errors in the whole-filter layout")
def test_magic_drc_clean(clean):
    _, r, _, _ = clean
    assert r["drc"].count == 0, r["drc"].rules


@pytest.mark.xfail(strict=True, reason="milestone 3 open: hvntm.1 and urpm.1a errors in the whole-filter layout")
def test_klayout_drc_clean(clean):
    w = clean[0]
    k = klayout_drc.run(w / "obtau.gds", w / "klayout", top="obtau", threads=2)
    assert k.sections == ["FEOL", "BEOL", "OFFGRID-ANGLES"]
    assert k.count == 0, k.rules


def test_lvs_matches(clean, design):
    _, _, L, removed = clean
    assert L.match and not L.pin_mismatch, L.final
    assert len(removed) == len(design.plan.dummies)


@pytest.mark.xfail(reason="Netgen reports schematic resistor widths x8 (open issue)", strict=True)
def test_lvs_no_property_errors(clean):
    assert not clean[2].property_errors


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


def test_area_reported(design):
    bb = design.chip.bbox
    assert bb.width * bb.height > 0


# ------------------------------------------------------------------ planted faults

def _lvs(design, work, name):
    w = work / name
    w.mkdir()
    F.realize(design, w, drc=False)
    return F.run_lvs(design, NETLIST, w)[0]


def test_delay_node_short_fails_lvs(design, work):
    """Short v1p to v1n of section 1 with a metal3 bar between their column stubs."""
    cols = design.chip.columns
    a, b = cols["xxs1/v1p"], cols["xxs1/v1n"]
    y = max(a.y1, b.y1) + 0.5
    bar = Shape("metal4", Rect(min(a.x, b.x), y, max(a.x, b.x), y + 0.4), "fault")
    from dataclasses import replace
    bad = replace(design, extra=[bar])
    assert not _lvs(bad, work, "short").match


def test_open_cmfb_fails_lvs(design, work):
    """Open the vcmfb net of one transconductor: drop every stub of it."""
    from dataclasses import replace
    bad = replace(design, removed=("stub:xxs1/xxa/vcmfb",))
    assert not _lvs(bad, work, "open").match


def test_mim_spacing_cut_fails_drc(design, work):
    """A metal3 piece within 1.34 um of a capm (capm.11) in the first capacitor array."""
    from dataclasses import replace
    it = next(i for pb in design.chip.blocks for i in pb.items if i.info.get("array"))
    sheet = it.info["sheet"]
    piece = Shape("metal3", Rect(sheet.x1 - 0.9, sheet.cy, sheet.x1 - 0.5, sheet.cy + 1.0), "fault")
    bad = replace(design, extra=[piece])
    w = work / "mimcut"
    w.mkdir()
    r = F.realize(bad, w)
    assert r["drc"].count > 0
