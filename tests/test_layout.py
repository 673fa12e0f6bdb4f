"""Layout flow: Magic (kit generators + our drawing), Magic/KLayout DRC, extraction,
Netgen LVS -- on the common-centroid differential pair, plus planted faults that
must be caught."""

from dataclasses import replace

import pytest

from obtau.layout import diffpair, flow, kit, klayout_drc, lvs, magic, rows
from obtau.layout.cell import CellLayout, Placement, Shape
from obtau.layout.geometry import Rect

pytestmark = pytest.mark.usefixtures("layout_tools")

P = diffpair.DiffPairParams()


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("layout")


@pytest.fixture(scope="module")
def cell(work):
    return diffpair.build(P, work / "device")


@pytest.fixture(scope="module")
def clean(cell, work):
    return flow.run(cell, diffpair.schematic(P), work / "clean", rc=True)


# ------------------------------------------------------------------ the clean cell

def test_magic_drc_clean(clean):
    assert clean.magic_drc.count == 0, clean.magic_drc.rules


def test_klayout_drc_clean_with_all_groups(clean):
    assert clean.klayout.sections == ["FEOL", "BEOL", "OFFGRID-ANGLES"]
    assert clean.klayout.count == 0, clean.klayout.rules


def test_lvs_clean_with_properties(clean):
    r = clean.lvs
    assert r.match and not r.property_errors and not r.pin_mismatch, r.final
    assert r.clean
    # 6 fingers each side, merged by netgen into A, B and dummy groups
    assert r.nets == (6, 6)


def test_extraction_has_parasitics(clean):
    assert clean.parasitics.caps > 0 and clean.parasitics.cap_total_f > 0
    net = clean.pex_netlist.read_text()
    assert ".subckt diffpair" in net and net.count("sky130_fd_pr__nfet_01v8_lvt") == 6
    assert clean.rc is not None and clean.rc.resistors > 0 and clean.rc.caps > 0


def test_layout_is_symmetric(cell):
    """Common centroid: A and B finger centres share the same mean x."""
    xs = {ch: [pl.x for pl in cell.placements if pl.inst.startswith("X" + ch)] for ch in "AB"}
    assert sum(xs["A"]) / len(xs["A"]) == pytest.approx(sum(xs["B"]) / len(xs["B"]))
    assert [pl.orient for pl in cell.placements] == ["0", "0", "0", "h", "h", "h"]


def test_schematic_from_same_parameters():
    text = diffpair.schematic(replace(P, w=3, l=0.6)).text()
    assert text.count("W=3 L=0.6") == 6
    assert ".subckt diffpair d_a d_b g_a g_b s vss" in text


# ------------------------------------------------------------------ planted faults

def test_short_fails_lvs(cell, work):
    da = cell.tagged("bus:d_a")[0].rect
    s = cell.tagged("bus:s")[0].rect
    bridge = Shape("metal2", Rect(da.x1, s.y1, da.x1 + 0.3, da.y2), "fault:short")
    r = flow.run(cell.with_shapes(bridge), diffpair.schematic(P), work / "short", klayout=False)
    assert r.magic_drc.count == 0  # a legal drawing: only LVS can see it
    assert not r.lvs.clean
    assert r.lvs.nets[0] == 5  # d_a and s merged


def test_open_fails_lvs(cell, work):
    opened = cell.without("via:d_b:XB2")  # drain of one B finger off its bus
    r = flow.run(opened, diffpair.schematic(P), work / "open", klayout=False)
    assert not r.lvs.clean and not r.lvs.match
    assert r.lvs.nets[0] == 7  # the floating drain is a net of its own


def test_property_error_fails_lvs(clean, work):
    sch = work / "wrong_l.spice"
    sch.write_text(diffpair.schematic(replace(P, l=0.6)).text())
    r = lvs.run(clean.lvs_netlist, "diffpair", sch, "diffpair", work / "lvs_wrong_l")
    assert r.property_errors and not r.clean


def test_met1_spacing_fails_drc(cell, work):
    right = max(s.rect.x2 for s in cell.shapes)
    a = Shape("metal1", Rect(right + 1.0, 0, right + 1.5, 0.5), "fault:m1a")
    b = Shape("metal1", Rect(right + 1.6, 0, right + 2.1, 0.5), "fault:m1b")  # 0.10 < 0.14
    r = flow.run(cell.with_shapes(a, b), diffpair.schematic(P), work / "m1space", do_lvs=False)
    assert r.magic_drc.count > 0 and any("met1.2" in k for k in r.magic_drc.rules)
    assert r.klayout.rules.get("m1.2", 0) > 0


@pytest.mark.parametrize("pitch, ok", [(8.0, True), (4.8, False)])
def test_mim_spacing(work, pitch, ok):
    mim = magic.DeviceParams(magic.Device.CAP_MIM_M3_1, w=4, l=4)
    cell = CellLayout("mims", (Placement("C1", mim, 0, 0), Placement("C2", mim, pitch, 0)))
    gds, drc, _, _ = flow.realize(cell, work / f"mim_{pitch}")
    kl = klayout_drc.run(gds, work / f"mim_{pitch}" / "kl", "mims")
    if ok:
        assert drc.count == 0 and kl.count == 0, (drc.rules, kl.rules)
    else:
        assert any("capm.2a" in k for k in drc.rules)
        assert kl.rules.get("capm.2a", 0) > 0


# ------------------------------------------------------------------ helpers

def test_generators_place_every_kit_device(work):
    kinds = [
        magic.DeviceParams(magic.Device.NFET_01V8_LVT, 1, 0.15, nf=2),
        magic.DeviceParams(magic.Device.PFET_01V8_LVT, 1, 0.35, nf=2),
        magic.DeviceParams(magic.Device.NFET_03V3_NVT, 1, 0.5),
        magic.DeviceParams(magic.Device.NFET_01V8, 1, 0.15, nf=2),
        magic.DeviceParams(magic.Device.PFET_01V8, 1, 0.35, nf=2),
        magic.DeviceParams(magic.Device.CAP_MIM_M3_1, 2, 2),
    ]
    cell = CellLayout("zoo", tuple(Placement(f"X{i}", k, 12 * i, 0) for i, k in enumerate(kinds)))
    _, _, lvs_net, _ = flow.realize(cell, work / "zoo")
    text = lvs_net.read_text()
    for k in kinds:
        assert f"{k.device.value} " in text, k.device.value  # the exact class (not only a prefix of it)


@pytest.mark.parametrize("gap, ok", [(rows.ITEM_GAP, True), (-0.25, False)])
def test_low_vt_next_to_standard_vt(work, gap, ok):
    """nfet_01v8_lvt / nfet_01v8 / nfet_01v8_lvt and the same in pMOS (one nwell), cell outlines
    `gap` apart as the row router places them: at ITEM_GAP neither deck reports an LVTN rule
    (lvtn.3a/3b); outlines overlapping, Magic does (the check can fail). Taps are not drawn:
    the latch-up rules are not what this looks at."""
    models = {"nl": magic.Device.NFET_01V8_LVT, "ns": magic.Device.NFET_01V8,
              "pl": magic.Device.PFET_01V8_LVT, "ps": magic.Device.PFET_01V8}
    cells = {k: kit.mos(m.value, 2.0, 0.5) for k, m in models.items()}
    P = kit.protos(list(cells.values()), work / f"svt_kit_{gap}")
    placements, shapes = [], []
    for y, seq in ((0.0, ("nl", "ns", "nl")), (8.0, ("pl", "ps", "pl"))):
        x = 0.0
        for k in seq:
            bb = P[cells[k].key].bbox
            cx = x - bb.x1
            placements.append(Placement(f"X{k}{len(placements)}", magic.DeviceParams(
                models[k], 2.0, 0.5, extra={"topc": 1, "botc": 0}), cx, y))
            x = cx + bb.x2 + gap
        if seq[0] == "pl":
            shapes.append(Shape("nwell", Rect(-1.0, y - 3.0, x + 1.0, y + 3.0)))
    cell = CellLayout("svt", tuple(placements), tuple(shapes))
    gds, drc, lvs_net, _ = flow.realize(cell, work / f"svt_{gap}")
    magic_lvtn = {k: v for k, v in drc.rules.items() if "lvtn" in k.lower()}
    text = lvs_net.read_text()
    assert text.count("sky130_fd_pr__nfet_01v8 ") == 1 and text.count("sky130_fd_pr__pfet_01v8 ") == 1
    if ok:
        kl = klayout_drc.run(gds, work / f"svt_{gap}" / "kl", "svt")
        assert not magic_lvtn, magic_lvtn
        assert not {k: v for k, v in kl.rules.items() if "lvtn" in k.lower()}, kl.rules
    else:
        assert any("lvtn.3" in k for k in magic_lvtn), drc.rules


def test_parse_drc_counts_boxes_per_rule():
    log = "x\n@@DRC-BEGIN\n@@DRC 2 Metal1 spacing < 28 (met1.2)\n@@DRC 1 Via1 width\n@@DRC-END\n"
    r = magic.parse_drc(log)
    assert r.count == 3 and r.rules["Metal1 spacing < 28 (met1.2)"] == 2
    with pytest.raises(magic.MagicError):
        magic.parse_drc("no section")


def test_count_parasitics():
    net = "X0 a b c d nfet w=1 l=1\nC0 a b 0.5f\nC1 a\n+ 0 1.5f\nC2 a c 0\nC3 b c 0.0f\nR0 a b 10\n"
    p = magic.count_parasitics(net)
    assert p.caps == 2 and p.zero == 2 and p.cap_total_f == pytest.approx(2e-15) and p.resistors == 1
    # the guard (caps > 0) fails on an extraction whose capacitors are all zero-valued
    assert magic.count_parasitics("C0 a b 0\nC1 a 0 0f\n").caps == 0


def test_delay_node_totals():
    from obtau.layout import parasitics
    net = "C0 xxs1_v1p 0 1f\nC1 xxs1_v1p xxs1_v1n 0.5f\nC2 xxs1_v1n 0 2f\nC3 a b 9f\n"
    t = parasitics.net_totals(net, ["xxs1_v1p", "xxs1_v1n"])
    assert t["xxs1_v1p"] == pytest.approx(1.5e-15) and t["xxs1_v1n"] == pytest.approx(2.5e-15)
    with pytest.raises(ValueError):
        parasitics.net_totals(net, ["xxs2_v1p"])  # a delay node without capacitance is an error


def test_xhigh_po_only_at_kit_widths():
    """The layout draws an xhigh_po at the schematic's width when the kit offers that width,
    with that width's generator, and refuses any other width (no nearest generator)."""
    for w, tag in kit.XHIGH_WIDTHS.items():
        c = kit.res("sky130_fd_pr__res_xhigh_po", w, 2.0)
        assert c.generator == f"sky130_fd_pr__res_xhigh_po_{tag}" and dict(c.args)["w"] == w
    for w in (5.0, 5.002, 0.5, 6.0):
        with pytest.raises(kit.KitWidthError, match="only at"):
            kit.res("sky130_fd_pr__res_xhigh_po", w, 2.0)


def test_lvs_parse_reads_output_not_exit_code():
    ok = "Netlists match uniquely.\nFinal result: Circuits match uniquely.\n"
    assert lvs.parse(ok).clean
    prop = ok + "Property errors were found.\n"
    assert not lvs.parse(prop).clean and lvs.parse(prop).property_errors
    pin = "g_b   |gb **Mismatch**\nFinal result: Top level cell failed pin matching.\n"
    r = lvs.parse(pin)
    assert r.pin_mismatch and not r.match and not r.clean
    with pytest.raises(lvs.LvsError):
        lvs.parse("netgen crashed")


def test_rect_snaps_to_grid():
    r = Rect(0.1234, 0, 0.0, 1.0001)
    assert (r.x1, r.x2, r.y2) == (0.0, 0.125, 1.0)
