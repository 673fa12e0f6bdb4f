"""Whole-filter layout (obtau.layout.filter): sign-off of the GDS file as written to disk, and
planted faults that CI must catch. The schematic netlist comes from the session's typical
calibration (conftest `typical_build`). The clean run is `make layout`'s entry point itself
(F.main into a folder of its own); the checks read its summary and the files it wrote.

The GDS faults are edits of the written file (gdscheck.edit, KLayout), never of the generator:
a missing implant (URPM, HVNTM), an opened guard ring, a hole in the shield over a delay node,
the shield's via4 taken away, an input-pair dummy taken away, a MIM unit taken away. The
generator faults (a delay-node short, an opened CMFB net, a MIM spacing cut, a stray shape)
are drawn and then signed off from their GDS like the clean layout."""

import json
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from obtau.layout import filter as F
from obtau.layout import gdscheck, lef, lvs, magic
from obtau.layout.cell import Shape
from obtau.layout.geometry import Rect

pytestmark = pytest.mark.usefixtures("layout_tools")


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
def clean(work, netlist):
    """`make layout` into a folder of its own: (folder, return code, summary)."""
    w = work / "clean"
    rc = F.main(["--netlist", str(netlist), "--out", str(w)])
    return w, rc, json.loads((w / "summary.json").read_text())


@pytest.fixture(scope="module")
def measured(clean):
    """What the GDS check measured on the clean file (gdsmeasure.py's JSON)."""
    return json.loads((clean[0] / "gdscheck" / "obtau.measure.json").read_text())


# ------------------------------------------------------------------ the clean layout, from its file

def test_sign_off_reads_the_written_gds(clean):
    """Every sign-off step names the written file; the Magic session that extracted and checked it
    read it from disk and drew nothing."""
    w, rc, s = clean
    gds = str((w / "obtau.gds").resolve())
    assert s["checked_file"]["path"] == gds and s["checked_file"]["bytes"] == (w / "obtau.gds").stat().st_size
    for k in ("magic_drc", "klayout_drc", "layer_census", "layout_check"):
        assert s[k]["on"] == gds, k
    assert s["parasitics"]["extracted_from"] == gds and gds in s["lvs"]["layout"]
    for session in ("fromgds/signoff.tcl", "fromgds_drc/drc.tcl"):  # extraction; drc(full)
        tcl = (w / session).read_text()
        assert f"gds read {gds}" in tcl and "paint" not in tcl and "getcell" not in tcl, session
    assert "drc check" in (w / "fromgds_drc" / "drc.tcl").read_text()
    assert s["checked_file"]["unchanged_by_the_checks"]
    assert "drc check" not in (w / "draw" / "layout.tcl").read_text()  # the GDS session runs no DRC
    assert rc == 0


def test_magic_drc_clean(clean):
    s = clean[2]["magic_drc"]
    assert "drc listall why" in s["how"]
    assert s["count"] == 0, s["rules"]


def test_klayout_drc_clean(clean):
    k = clean[2]["klayout_drc"]
    assert k["sections"] == ["FEOL", "BEOL", "OFFGRID-ANGLES"]
    assert k["count"] == 0, k["rules"]


def test_lvs_clean_with_pins_and_properties(clean, design):
    w, _, s = clean
    L = s["lvs"]
    assert L["match"] and not L["pin_mismatch"] and not L["property_errors"], L["final"]
    assert L["clean"] and L["dummies_removed"] == L["dummies_drawn"] == len(design.plan.dummies)
    log = Path(L["log"]).read_text()
    assert "Property errors were found." not in log and "Netlists do not match" not in log
    # the extraction of the file holds every device class the schematic uses, the kit's xhigh_po
    # width bins and the standard-Vt devices included
    text = (w / "obtau.lvs.spice").read_text()
    for model in ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__pfet_01v8 ", "sky130_fd_pr__nfet_03v3_nvt",
                  "sky130_fd_pr__res_xhigh_po_5p73", "sky130_fd_pr__res_xhigh_po_0p69", "sky130_fd_pr__cap_mim_m3_1"):
        assert model in text, model
    assert "res_generic_po" not in text


def test_mos_widths_are_drawn_exactly(clean, netlist):
    """Every MOS width of the schematic stands in the extraction of the file exactly (Netgen's kit setup
    allows 1 %: 0.545 um input halves drawn 0.54 or 0.55 um passed it). Planted faults: one input
    device's half 5 nm wider in the schematic (0.545 um: what the generator rounds), and a width the
    extraction has that the schematic does not."""
    w, _, s = clean
    assert s["lvs"]["mos_widths"] == []
    sch, ext = netlist.read_text(), (w / "obtau.lvs.spice").read_text()
    assert lvs.mos_width_mismatches(sch, ext, F.TOP) == []
    m = re.search(r"(\nxmin0a\n(?:\+ .*\n)*?\+ w=')([0-9.]+)'", sch)
    wider = sch[:m.start(2)] + f"{float(m.group(2)) + 0.005:.3f}" + sch[m.end(2):]
    bad = lvs.mos_width_mismatches(wider, ext, F.TOP)
    assert any(f"w={float(m.group(2)) + 0.005:g}: " in b and "in the schematic" in b for b in bad), bad
    x = re.search(r"^(X\S*\s.*?sky130_fd_pr__nfet_01v8_lvt\s.*?\bw=)([0-9.]+)", ext, re.M)
    odd = ext[:x.start(2)] + "0.545" + ext[x.end(2):]
    assert any("w=0.545: 1 drawn, none in the schematic" in b for b in lvs.mos_width_mismatches(sch, odd, F.TOP))


def test_layer_census(clean):
    c = clean[2]["layer_census"]
    bad = [r for r in c["rows"] if r["measured"] != r["expected"]]
    assert c["ok"] and not bad, bad
    rows = {r["what"].split(" (")[0]: r for r in c["rows"]}
    for k in ("URPM 79/20 polygons", "HVNTM 125/20 polygons", "LVTN 125/44 polygons", "CAPM 89/44 polygons",
              "NPC 95/20 polygons", "gates inside PSDM 94/20", "HVI 75/20 polygons"):
        assert rows[k]["expected"] > 0, k


def test_layout_check_on_the_gds(clean, design):
    c = clean[2]["layout_check"]
    assert c["ok"], c["problems"]
    assert c["rings"] == len(design.plan.gm_blocks) + 1
    assert c["shield"]["layer"] == "metal5" and c["shield"]["pieces"] >= 1 and c["shield"]["via4"] > 0
    assert set(c["shield"]["nets"]) == {F.net_label(n) for n in design.plan.delay_nets}


def test_extraction_counts_non_zero_parasitics(clean, design):
    w, _, s = clean
    p = s["parasitics"]
    text = (w / "obtau.pex.spice").read_text()
    par = magic.count_parasitics(text)
    assert p["caps"] == par.caps > 0 and p["cap_total_fF"] > 0
    assert p["zero_valued_caps"] == par.zero  # counted apart, never as parasitics
    assert set(p["delay_nodes_fF"]) == {F.net_label(n) for n in design.plan.delay_nets}
    assert all(v > 10 for v in p["delay_nodes_fF"].values()), p["delay_nodes_fF"]


def test_lef_pins_and_size(clean):
    """The LEF (Magic `lef write -hide`) has exactly the schematic's pins, on metal4, vdd/vss as
    power/ground, and its SIZE is the layout's bounding box."""
    w, _, s = clean
    lf = lef.read(w / "obtau.lef")
    assert sorted(lf.pins) == sorted(F.PORTS)
    assert all(layers == ["met4"] for layers in lf.pins.values())
    assert lf.pin_info["vdd"]["use"] == "POWER" and lf.pin_info["vss"]["use"] == "GROUND"
    x1, y1, x2, y2 = s["bbox_um"]
    assert lf.size == pytest.approx((x2 - x1, y2 - y1), abs=0.006)
    assert (w / "obtau.lef").stat().st_size < 100_000  # a small view


def test_committed_lef_is_the_regenerated_one(clean):
    """views/obtau.lef (committed; `make layout` refreshes it) against the LEF this run wrote."""
    diff = lef.compare(lef.view_path(), clean[0] / "obtau.lef")
    assert not diff, "views/obtau.lef is stale (run `make layout` and commit it): " + "; ".join(diff)


def test_lef_comparison_catches_planted_changes(tmp_path):
    """A copy of the committed LEF with one change each: the comparison reports every one."""
    text = lef.view_path().read_text()
    size = next(line for line in text.splitlines() if line.strip().startswith("SIZE"))
    w = float(size.split()[1])
    plants = {
        "SIZE": text.replace(size, size.replace(f"{w:.3f}", f"{w + 0.005:.3f}", 1)),
        "pin en": text.replace("PIN en\n", "PIN enable\n").replace("END en\n", "END enable\n"),
        "a pin's layer": text.replace("LAYER met4 ;", "LAYER met3 ;", 1),
        "pin vdd: use": text.replace("USE POWER", "USE SIGNAL"),
        "obstruction layers": text.replace("LAYER met5 ;", "LAYER met4 ;"),
    }
    for what, planted in plants.items():
        assert planted != text, what
        p = tmp_path / "planted.lef"
        p.write_text(planted)
        diff = lef.compare(lef.view_path(), p)
        assert diff, f"planted change of {what} not reported"


def test_pex_nodeset_names_labelled_nets(clean):
    """Every node the post-layout nodeset sets exists in the extracted netlist."""
    import re
    text = (clean[0] / "obtau.pex.spice").read_text().lower()
    for node in re.findall(r"v\(xdut\.([^)]+)\)", F.pex_nodeset()):
        assert re.search(rf"(?<![\w/]){re.escape(node.lower())}(?![\w/])", text), node


def test_pex_pins_in_order(clean):
    text = (clean[0] / "obtau.pex.spice").read_text()
    head = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt obtau")][0]
    assert head.split()[2:] == F.PORTS


def test_area_meets_specification(clean):
    """The drawn bounding box (as Magic measures it) against the specification's area row."""
    from obtau import specification
    row = specification.rows()["area"]
    area = clean[2]["area_mm2"]
    assert area > 0.05  # a whole filter, not an empty cell
    assert row.passes(area), f"area {area:.4f} mm2 against {row.kind} {row.limit}"


# ------------------------------------------------------------------ faults planted in the written GDS

def _gm_ring(measured, design, k=0):
    """The measured ring of the k-th transconductor (its pair row on the schematic's input nets)."""
    e = gdscheck.expected(design.plan)
    nets = {n for p in e.gm_blocks[k]["pairs"] for n in p}
    (ring,) = [r for r in measured["rings"] if r["gates"] == e.gm_blocks[k]["gates"]
               and nets <= {g["gate"] for g in r["pair_row"]}][:1]
    return e.gm_blocks[k]["name"], ring


def _faults(measured, design) -> dict[str, tuple[list[dict], str]]:
    """Planted GDS edits, each with the text of the problem that must be reported."""
    e = gdscheck.expected(design.plan)
    name, ring = _gm_ring(measured, design)
    x1, y1, x2, y2 = ring["hole_bbox"]
    ym = (y1 + y2) / 2  # the ring's left side is cut at mid-height
    dum = ring["pair_row"][0]
    v2p = next(n for n in e.delay_nets if n.endswith("v2p"))
    unit = next(c for c in measured["capm"] if c["net"] == v2p)
    cap = next(d for d in design.plan.devices if d.kind == "cap" and F.net_label(d.nets[0]) == v2p)
    hw, hl = cap.w / 2 + 0.1, cap.l / 2 + 0.1
    return {
        "missing URPM": ([{"op": "delete_layer", "layer": [79, 20]}], "URPM 79/20 polygons"),
        "missing HVNTM": ([{"op": "delete_layer", "layer": [125, 20]}], "HVNTM 125/20 polygons"),
        # the left side of the ring's tap diffusion cut over 2 um: the ring is open
        "open guard ring": ([{"op": "clip", "layers": [[65, 44]], "box": [x1 - 1.0, ym - 1.0, x1, ym + 1.0]}],
                            f"{name}: no closed guard ring"),
        # a 3 um hole in the shield over one unit of the v2p array
        "shield hole": ([{"op": "clip", "layers": [[72, 20]],
                          "box": [unit["x"] - 1.5, unit["y"] - 1.5, unit["x"] + 1.5, unit["y"] + 1.5]}],
                        f"shield misses {v2p}"),
        "shield untied": ([{"op": "delete_layer", "layer": [71, 44]}], "not tied to vss"),
        # the left dummy's gate poly taken away: no transistor there
        "dummy removed": ([{"op": "clip", "layers": [[66, 20]],
                            "box": [dum["x"] - dum["l"] / 2 - 0.05, dum["y"] - dum["w"] / 2 - 0.05,
                                    dum["x"] + dum["l"] / 2 + 0.05, dum["y"] + dum["w"] / 2 + 0.05]}],
                          f"{name}: no dummy at the left end"),
        # one unit of the v2p array taken away: its capm and the via3 on it (capm alone taken away
        # leaves the via3 joining the top plate's metal4 to the bottom plate: a short, not a count)
        "MIM unit removed": ([{"op": "clip", "layers": [[89, 44], [70, 44]],
                               "box": [unit["x"] - hw, unit["y"] - hl, unit["x"] + hw, unit["y"] + hl]}],
                             f"MIM units on {v2p}: {e.mim_units[v2p] - 1} in the GDS, {e.mim_units[v2p]}"),
    }


@pytest.fixture(scope="module")
def gds_faults(clean, measured, design, work, netlist):
    """Each fault planted in a copy of the written GDS and checked (census + layout check) from
    that file; the missing-URPM file also through Magic's extraction and Netgen, and a metal1
    spacing fault added to the file through Magic's DRC. The runs go side by side (independent
    KLayout, Magic and Netgen processes)."""
    gds = clean[0] / "obtau.gds"
    faults = _faults(measured, design)
    folder = work / "gds_faults"
    folder.mkdir(exist_ok=True)

    def one(item):
        name, (edits, _) = item
        tag = name.replace(" ", "_")
        bad = gdscheck.edit(gds, folder / f"{tag}.gds", edits)
        res = {"check": gdscheck.check_file(bad, design.plan, folder / tag)}
        if name == "missing URPM":  # the symptom: LVS of that file
            F.signoff_gds(bad, folder / f"{tag}_lvs", drc=False, pex=False)
            res["lvs_netlist"] = (folder / f"{tag}_lvs" / "obtau.lvs.spice").read_text()
            res["lvs"] = F.run_lvs(design, netlist, folder / f"{tag}_lvs")[0]
        return name, res

    def met1_space(_):
        x2 = clean[2]["bbox_um"][2]
        bad = gdscheck.edit(gds, folder / "met1_space.gds",
                            [{"op": "add", "layer": [68, 20], "box": [x2 + 4.0, 1.0, x2 + 4.5, 1.5]},
                             {"op": "add", "layer": [68, 20], "box": [x2 + 4.6, 1.0, x2 + 5.1, 1.5]}])
        return "met1 space", {"signoff": F.signoff_gds(bad, folder / "met1_space", drc=True, pex=False)}

    jobs = [(one, item) for item in faults.items()] + [(met1_space, None)]
    with ThreadPoolExecutor(max_workers=4) as ex:
        return dict(ex.map(lambda j: j[0](j[1]), jobs)), faults


@pytest.mark.parametrize("fault", ["missing URPM", "missing HVNTM"])
def test_missing_implant_fails_the_census(gds_faults, fault):
    res, faults = gds_faults
    census, _, _ = res[fault]["check"]
    want = faults[fault][1]
    bad = [r for r in census if not r.ok]
    assert any(r.what.startswith(want) and r.measured == 0 for r in bad), bad


@pytest.mark.parametrize("fault", ["open guard ring", "shield hole", "shield untied", "dummy removed",
                                   "MIM unit removed"])
def test_layout_check_catches_gds_fault(gds_faults, fault):
    res, faults = gds_faults
    _, check, _ = res[fault]["check"]
    want = faults[fault][1]
    assert not check.ok and any(want in p for p in check.problems), (want, check.problems)


def test_clean_gds_has_none_of_the_fault_messages(clean, measured, design):
    """The same messages are absent on the clean file (each fault is caught by its own check)."""
    probs = clean[2]["layout_check"]["problems"]
    for _, want in _faults(measured, design).values():
        assert not any(want in p for p in probs)


def test_missing_urpm_fails_lvs_of_the_file(gds_faults):
    """The issue's symptom: the file without URPM extracts its xhigh_po units as res_generic_po,
    and Netgen (read from its output) does not match it to the schematic."""
    r = gds_faults[0]["missing URPM"]
    assert "res_generic_po" in r["lvs_netlist"]
    assert not r["lvs"].match and not r["lvs"].clean


def test_magic_drc_reads_the_file(gds_faults):
    """Two metal1 pieces 0.1 um apart added to the written GDS beyond the cell's right edge: the
    Magic session on that file reports met1.2 (the sign-off's DRC is the file's)."""
    drc = gds_faults[0]["met1 space"]["signoff"]["drc"]
    assert drc.count > 0 and any("met1.2" in k for k in drc.rules), drc.rules


def test_centroid_checks_catch_planted_offsets(measured, design):
    """The two centroid checks beyond the issue's list, shown failing on the clean file's
    measurements with one offset planted each: an A unit of the first pair moved 0.2 um; every
    unit of one v2p array moved 10 um."""
    import copy
    e = gdscheck.expected(design.plan)
    assert gdscheck.layout_check(measured, e).ok
    name, ring = _gm_ring(measured, design)
    m = copy.deepcopy(measured)
    i = measured["rings"].index(ring)
    m["rings"][i]["pair_row"][1]["x"] += 0.2
    probs = gdscheck.layout_check(m, e).problems
    assert any(f"{name}: pair" in p and "not common centroid" in p for p in probs), probs
    p_net, n_net = e.delay_pairs[0]
    m = copy.deepcopy(measured)
    for c in m["capm"]:
        if c["net"] == p_net:
            c["x"] += 10.0
    probs = gdscheck.layout_check(m, e).problems
    assert any(f"MIM arrays {p_net}/{n_net}: centres" in p for p in probs), probs


# ------------------------------------------------------------------ faults drawn by the generator

def _lvs(design, work, netlist, name) -> lvs.LvsResult:
    w = work / name
    w.mkdir()
    F.realize(design, w, drc=False, pex=False)
    return F.run_lvs(design, netlist, w)[0]


def test_delay_node_short_fails_lvs(design, work, netlist):
    """Short v1p to v1n of section 1 with a metal4 bar between their spine columns."""
    cols = design.chip.columns if "xxs1/v1p" in design.chip.columns else design.chip.rcolumns
    a, b = cols["xxs1/v1p"], cols["xxs1/v1n"]
    y = max(a.y1, b.y1) + 0.5
    bar = Shape("metal4", Rect(min(a.x, b.x), y, max(a.x, b.x), y + 0.4), "fault")
    assert not _lvs(replace(design, extra=[bar]), work, netlist, "short").match


def test_open_cmfb_fails_lvs(design, work, netlist):
    """Open the vcmfb net of one transconductor: drop every stub of it."""
    bad = replace(design, removed=("stub:xxs1/xxa/vcmfb",))
    assert not _lvs(bad, work, netlist, "open").match


def test_mim_spacing_cut_fails_drc(design, work):
    """A metal3 piece within 1.34 um of a capm (capm.11) in the first capacitor array."""
    it = next(i for pb in design.chip.blocks for i in pb.items if i.info.get("array"))
    sheet = next(s.rect for s in design.chip.shapes if s.tag == f"capsheet:{it.name}")  # placed
    piece = Shape("metal3", Rect(sheet.x1 - 0.9, sheet.cy, sheet.x1 - 0.5, sheet.cy + 1.0), "fault")
    w = work / "mimcut"
    w.mkdir()
    r = F.realize(replace(design, extra=[piece]), w, pex=False)
    assert r["drc"].count > 0


def test_area_fault_fails_specification(design, work):
    """A stray metal1 piece 80 um beyond the right edge: Magic's bounding box grows and the
    area row no longer passes."""
    from obtau import specification
    bb = design.chip.bbox
    piece = Shape("metal1", Rect(bb.x2 + 80.0, bb.y1, bb.x2 + 81.0, bb.y1 + 1.0), "fault")
    w = work / "areafault"
    w.mkdir()
    x1, y1, x2, y2 = F.realize(replace(design, extra=[piece]), w, signoff=False)["bbox"]
    assert not specification.rows()["area"].passes((x2 - x1) * (y2 - y1) / 1e6)
