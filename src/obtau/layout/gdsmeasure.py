"""Geometry read from a GDS file with KLayout's database (runs inside KLayout: `klayout -b -r`,
or any Python with the `klayout` module). It imports nothing of obtau: it only measures, and
gdscheck.py judges the measurements against what the schematic implies.

    CONFIG = {"mode": "measure", "gds": ..., "top": ..., "out": ..., "ground": "vss",
              "nets": [...labelled nets whose shapes and MIM units are reported...]}
    CONFIG = {"mode": "edit", "gds": ..., "top": ..., "out": ..., "edits": [...]}

measure -> JSON with
  layers       merged polygon count per "layer/datatype" (label and pin purposes: text count)
  gates        MOS gates (poly AND diff, merged) in total and inside each implant/well
  npc          poly contacts (licon on poly) and how many lie outside NPC
  rings        closed p-tap rings (tap polygons with a hole): the gates inside the hole, the
               ring's net, and the lowest row of gates inside it, each gate with the nets of its
               poly and of the diffusion on either side
  gates_outside_rings
  capm         MIM top plates (capm polygons): net and centre of each
  shield       metal5 pieces and the net each is on
  nets         per requested net: area of its metal2/metal3/metal4/capm and the part of that
               area not under metal5
Connectivity (LayoutToNetlist on the flattened top cell): poly (less the poly-resistor bodies),
source/drain (diff less gates less diffusion-resistor bodies) and tap -- licon -- li -- mcon --
met1 -- via -- met2 -- via2 -- met3 -- via3 -- met4 -- via4 -- met5; a via3 on capm joins capm
(the MIM top plate) to met4, a via3 off capm joins met3 to met4. Nets are named by the labels
on met1..met5.

edit -> the GDS rewritten with `edits` applied, each one of
  {"op": "delete_layer", "layer": [l, d]}
  {"op": "clip", "layers": [[l, d], ...], "box": [x1, y1, x2, y2]}     (um; shapes cut away)
  {"op": "add", "layer": [l, d], "box": [x1, y1, x2, y2]}
"""

import json

try:  # inside KLayout
    import pya as db  # noqa: F401
except ImportError:  # a Python with the klayout package
    import klayout.db as db

L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "diffres": (65, 13), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "hvntm": (125, 20), "hvi": (75, 20), "hvtp": (78, 44), "urpm": (79, 20),
    "rpm": (86, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}


def _load(cfg):
    ly = db.Layout()
    ly.read(cfg["gds"])
    top = ly.cell(cfg["top"])
    if top is None:
        raise SystemExit(f"no cell {cfg['top']} in {cfg['gds']}")
    return ly, top


def _region(ly, top, name):
    li = ly.find_layer(*L[name])
    return db.Region() if li is None else db.Region(top.begin_shapes_rec(li))


def _um(ly, v):
    return round(v * ly.dbu, 4)


def _inside_point(poly):
    """A point inside a polygon (the centre of its first trapezoid)."""
    for t in db.Region(poly).decompose_trapezoids_to_region().each():
        return t.bbox().center()
    return poly.bbox().center()


def measure(cfg):
    ly, top = _load(cfg)
    ly.flatten(top.cell_index(), -1, True)
    out = {"gds": cfg["gds"], "top": cfg["top"], "dbu": ly.dbu}
    layers = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = f"{info.layer}/{info.datatype}"
        shapes = top.shapes(li)
        texts = sum(1 for s in shapes.each() if s.is_text())
        layers[key] = texts if texts else db.Region(shapes).merged().count()
    out["layers"] = layers

    R = {n: _region(ly, top, n) for n in L}
    gates = (R["poly"] & R["diff"]).merged()
    out["gates"] = {"total": gates.count(), **{
        n: gates.inside(R[n]).count() for n in ("lvtn", "hvi", "nsdm", "psdm", "nwell", "hvntm", "hvtp")}}
    poly_licon = R["licon"] & R["poly"]
    out["npc"] = {"poly_licon": poly_licon.merged().count(),
                  "outside_npc": poly_licon.merged().not_inside(R["npc"]).count()}
    out["poly_res"] = {"bodies": (R["poly"] & R["polyres"]).merged().count(),
                       "in_urpm": (R["poly"] & R["polyres"]).merged().inside(R["urpm"]).count()}

    # connectivity
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    mk = {}
    for n in ("tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4",
              "met5", "capm"):
        li = ly.find_layer(*L[n])
        mk[n] = l2n.make_layer(li if li is not None else ly.layer(*L[n]), n)
    raw = {n: l2n.make_layer(ly.layer(*L[n]), n + "_raw") for n in ("poly", "polyres", "diff", "diffres")}
    poly_c = raw["poly"] - raw["polyres"]
    sd = (raw["diff"] - raw["poly"]) - raw["diffres"]
    v3cap = mk["via3"] & mk["capm"]
    v3met = mk["via3"] - mk["capm"]
    for n, r in (("poly_c", poly_c), ("sd", sd), ("v3cap", v3cap), ("v3met", v3met)):
        l2n.register(r, n)
    mk.update(poly_c=poly_c, sd=sd, v3cap=v3cap, v3met=v3met)
    for n in ("poly_c", "sd", "tap", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "v3met",
              "v3cap", "capm", "met4", "via4", "met5"):
        l2n.connect(mk[n])
    for a, b in (("licon", "poly_c"), ("licon", "sd"), ("licon", "tap"), ("licon", "li"), ("li", "mcon"),
                 ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
                 ("met3", "v3met"), ("v3met", "met4"), ("capm", "v3cap"), ("v3cap", "met4"),
                 ("met4", "via4"), ("via4", "met5")):
        l2n.connect(mk[a], mk[b])
    for n, ld in LABELS.items():
        li = ly.find_layer(*ld)
        if li is not None:
            t = l2n.make_text_layer(li, n + "_lbl")
            l2n.connect(mk[n], t)
    l2n.extract_netlist()

    def net_at(layer, pt):
        net = l2n.probe_net(mk[layer], pt)
        if net is None:
            return None
        return net.name or ""

    ground = cfg.get("ground", "vss")
    # guard rings: tap polygons with a hole
    rings = []
    inside_any = db.Region()
    for p in R["tap"].merged().each():
        if p.holes() == 0:
            continue
        hole = db.Region(db.Polygon([q for q in p.each_point_hole(0)]))
        inside_any += hole
        g = gates.inside(hole)
        rows = {}
        for gp in g.each():
            b = gp.bbox()
            rows.setdefault(round(b.center().y * ly.dbu, 1), []).append(b)
        pair = []
        if rows:
            y0 = min(rows)
            for b in sorted(rows[y0], key=lambda b: b.left):
                c = b.center()
                d = int(0.06 / ly.dbu)
                pair.append({"x": _um(ly, c.x), "y": _um(ly, c.y), "w": _um(ly, b.height()), "l": _um(ly, b.width()),
                             "gate": net_at("poly_c", c),
                             "left": net_at("sd", db.Point(b.left - d, c.y)),
                             "right": net_at("sd", db.Point(b.right + d, c.y))})
        hb = hole.bbox()
        rings.append({"hole_bbox": [_um(ly, hb.left), _um(ly, hb.bottom), _um(ly, hb.right), _um(ly, hb.top)],
                      "gates": g.count(), "net": net_at("tap", _inside_point(p)), "pair_row": pair})
    out["rings"] = rings
    out["gates_outside_rings"] = gates.outside(inside_any).count() if rings else gates.count()

    capm = []
    for p in R["capm"].merged().each():
        c = p.bbox().center()
        capm.append({"net": net_at("capm", _inside_point(p)), "x": _um(ly, c.x), "y": _um(ly, c.y)})
    out["capm"] = capm

    shield = []
    for p in R["met5"].merged().each():
        b = p.bbox()
        shield.append({"net": net_at("met5", _inside_point(p)), "via4": (R["via4"] & db.Region(p)).count(),
                       "bbox": [_um(ly, b.left), _um(ly, b.bottom), _um(ly, b.right), _um(ly, b.top)]})
    out["shield"] = shield

    nl = l2n.netlist()
    circ = nl.circuit_by_name(cfg["top"]) or next(nl.each_circuit_top_down())
    nets = {}
    a2 = ly.dbu * ly.dbu
    for name in cfg.get("nets", []) + [ground]:
        net = circ.net_by_name(name)
        if net is None:
            nets[name] = None
            continue
        rec = {}
        for lay in ("met2", "met3", "met4", "capm"):
            r = l2n.shapes_of_net(net, mk[lay], True).merged()
            un = (r - R["met5"]).merged()
            rec[lay] = {"area": round(r.area() * a2, 3), "uncovered": round(un.area() * a2, 3),
                        "uncovered_shapes": un.count(),
                        "uncovered_bbox": [[_um(ly, v) for v in (b.left, b.bottom, b.right, b.top)]
                                           for b in (p.bbox() for p in un.each())][:5]}
        nets[name] = rec
    out["nets"] = nets
    return out


def edit(cfg):
    ly, top = _load(cfg)
    ly.flatten(top.cell_index(), -1, True)
    for e in cfg["edits"]:
        if e["op"] == "delete_layer":
            li = ly.find_layer(*e["layer"])
            if li is None:
                raise SystemExit(f"no layer {e['layer']} to delete")
            top.shapes(li).clear()
        elif e["op"] == "clip":
            box = db.Region(db.DBox(*e["box"]).to_itype(ly.dbu))
            for ld in e["layers"]:
                li = ly.find_layer(*ld)
                if li is None:
                    continue
                r = db.Region(top.shapes(li)) - box
                top.shapes(li).clear()
                top.shapes(li).insert(r)
        elif e["op"] == "add":
            top.shapes(ly.layer(*e["layer"])).insert(db.DBox(*e["box"]))
        else:
            raise SystemExit(f"unknown edit {e['op']}")
    ly.write(cfg["out"])
    return {"written": cfg["out"]}


def main(cfg):
    res = measure(cfg) if cfg["mode"] == "measure" else edit(cfg)
    if cfg["mode"] == "measure":
        with open(cfg["out"], "w") as f:
            json.dump(res, f, indent=1)


if "CONFIG" in globals():
    main(CONFIG)  # noqa: F821 (set by the runner in gdscheck.py)
