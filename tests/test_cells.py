"""Structural checks of the transistor-level netlist (milestone 2 work in progress)."""

import re

import pytest

from obtau.cells import top

ALLOWED = {
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8_lvt",
    "sky130_fd_pr__nfet_03v3_nvt",
    "sky130_fd_pr__cap_mim_m3_1",
    # bias resistor pair, reason in docs/hand_analysis.md section 11
    "sky130_fd_pr__res_xhigh_po",
    "sky130_fd_pr__res_generic_nd",
    # standard-Vt enable and trim logic (off-state leakage), reason in docs/hand_analysis.md section 10
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8",
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    p = tmp_path_factory.mktemp("net") / "obtau.spice"
    top.netlist(p)
    return p.read_text()


def instances(text):
    """(name, model, params) of every instance, from the vlsirtools continuation-line format."""
    out, cur, in_subckt_header = [], None, False
    for line in text.splitlines() + [""]:
        if line.startswith("+"):
            if cur is not None:
                cur.append(line[1:].strip())
            continue
        if cur:
            toks = " ".join(cur).split()
            params = {k: v.strip("'") for k, v in (t.split("=", 1) for t in toks if "=" in t)}
            out.append((toks[0], [t for t in toks if "=" not in t][-1], params))
        cur = [line.strip()] if line[:1].isalpha() else None
    return out


def check(text):
    bad = []
    subckts = set(re.findall(r"^\.SUBCKT (\S+)", text, flags=re.M))
    for name, model, params in instances(text):
        if not name.lower().startswith("x"):
            bad.append(f"{name}: primitive element, not a kit device or our cell")
        elif model not in ALLOWED and model not in subckts:
            bad.append(f"{name}: {model} is not an allowed device")
        elif model == "sky130_fd_pr__pfet_01v8_lvt" and float(params["l"]) < 0.35:
            bad.append(f"{name}: pfet_01v8_lvt L {params['l']} < 0.35 um")
        elif model.startswith("sky130_fd_pr__") and "mult" in params:
            bad.append(f"{name}: mult does not multiply in ngspice; use m")
    return bad


def test_top_has_its_pins_and_only_allowed_devices(netlist):
    assert re.search(r"^\.SUBCKT obtau\n\+ " + " ".join(top.PINS), netlist, flags=re.M)
    assert check(netlist) == []


@pytest.mark.parametrize("planted", [
    "Gx a b c d 1e-4\n",
    "xr a b sky130_fd_pr__res_high_po w='1' l='1'\n",
    "xp a b c d sky130_fd_pr__pfet_01v8_lvt w='1' l='0.15' m='1'\n",
])
def test_check_catches_a_planted_fault(netlist, planted):
    text = netlist.replace(".ENDS", planted + ".ENDS", 1)
    assert check(text) != []


def junction_errors(text):
    """MOS instances whose ad/as/pd/ps are missing or differ from the layout's estimate."""
    from obtau.cells import devices
    bad = []
    for name, model, params in instances(text):
        if "fet" not in model:
            continue
        want = devices.junctions(float(params["w"]), int(params.get("nf", 1)))
        for k, v in want.items():
            if k not in params or abs(float(params[k]) - v) > 1e-4 * max(1.0, v):
                bad.append(f"{name}: {k}={params.get(k)} (want {v:.6g})")
    return bad


def test_every_mos_carries_its_junctions(netlist):
    """ngspice gives a MOS without ad/as/pd/ps no junction capacitance: every device of the
    block has the areas and perimeters Magic extracts from the kit's single-finger layout."""
    assert sum("fet" in m for _, m, _ in instances(netlist)) > 100
    assert junction_errors(netlist) == []


def test_missing_junctions_are_caught(netlist):
    bad = re.sub(r" ad=\S+", "", netlist, count=1)
    assert len(junction_errors(bad)) == 1


def unit_errors(text: str, tol: float = 0.06) -> list[str]:
    """Input pairs that are not drawn as units: every input device (xmin<k>a/b) is m = 2 n halves, and
    within one transconductor every input half has one width (the gq compensation keeps it within
    `tol`), so that the Gm ratios inside a cell are device ratios at every corner."""
    bad = []
    for cell, body in re.findall(r"^\.SUBCKT (GmCell\S*)\n(.*?)^\.ENDS", text, flags=re.M | re.S):
        halves = [(n, p) for n, m, p in instances(body) if re.fullmatch(r"xmin\d+[ab]", n)]
        for n, p in halves:
            if int(p["m"]) < 2 or int(p["m"]) % 2:
                bad.append(f"{cell} {n}: m = {p['m']}, not units of two halves")
        ws = [float(p["w"]) for _, p in halves]
        if ws and max(ws) > (1 + tol) * min(ws):
            bad.append(f"{cell}: input halves from {min(ws):g} to {max(ws):g} um wide, not one unit device")
    return bad


def test_input_devices_are_units_of_the_layouts_halves(netlist):
    """Each input device of a transconductor is m = 2 n halves (n units, the common-centroid groups the
    layout draws), and every input half of a cell is one device width."""
    pairs = [(n, p) for n, m, p in instances(netlist) if re.fullmatch(r"xmin\d+[ab]", n)]
    assert len(pairs) >= 12
    assert unit_errors(netlist) == []
    assert any(int(p["m"]) > 2 for _, p in pairs)  # the two-unit pairs (gi, g12) are two units


def test_a_pair_drawn_at_its_own_width_is_caught(netlist):
    """The milestone-3 drawing (gq's halves half as wide as gi's) is what the unit check refuses."""
    cell = re.search(r"^\.SUBCKT (GmCell\S*)\n(?:(?!\.ENDS).*\n)*?xmin1a\n", netlist, flags=re.M).group(1)
    start = netlist.index(f".SUBCKT {cell}\n")
    end = netlist.index(".ENDS", start)
    body = re.sub(r"(\nxmin1[ab]\n(?:\+ .*\n){2}\+ w=')([0-9.]+)", lambda m: m.group(1) + f"{float(m.group(2)) / 2:g}",
                  netlist[start:end])
    assert unit_errors(netlist[:start] + body + netlist[end:])


def test_simulation_netlist_draws_every_copy(netlist):
    """The benches' netlist writes each multiplied kit device as its drawn copies (one mismatch draw each)."""
    from obtau.cells import devices

    drawn = devices.as_drawn(netlist)
    kit = [p for _, m, p in instances(netlist) if m.startswith("sky130_fd_pr__")]
    copies = [p for _, m, p in instances(drawn) if m.startswith("sky130_fd_pr__")]
    assert len(copies) == sum(int(p.get("m", 1)) for p in kit) > len(kit)
    assert all(p.get("m", "1") == "1" for p in copies)
