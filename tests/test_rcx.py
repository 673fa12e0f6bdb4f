"""The netlist with parasitic R and C of the whole filter (extresist on the session's GDS file).

The extraction rides on the session's layout (conftest.pex_netlist: laid out and written once,
then the C-only extraction and extresist side by side on the GDS file; extresist takes about 50 s
on one core, the reduction 2 s). Each check is shown to fail on a planted fault: the same netlist
text with the resistors of one net, or every resistor, or every capacitor taken out, or a pin left
unconnected.
"""

import json
import re

import pytest

from obtau.layout import filter as F
from obtau.layout import magic, rcx


@pytest.fixture(scope="module")
def rc(layout_tools, pex_netlist):
    work = pex_netlist.parent  # the fixture extracted obtau.rc.spice beside obtau.pex.spice
    info = json.loads((work / "rc.json").read_text())
    assert "error" not in info, info["error"]
    return {"info": info, "text": (work / "obtau.rc.spice").read_text(),
            "raw": (work / "rc" / "obtau.rc.spice").read_text(),  # as extresist wrote it
            "c_only": (work / "rc" / "obtau.c.spice").read_text(),  # the same extraction, C only
            "pex": pex_netlist.read_text()}


def drop_resistors(text: str, net: str | None = None) -> str:
    """Planted fault: the parasitic resistors of `net` (every one if None) taken out."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if len(tok) == 4 and tok[0][0] == "R" and (net is None or net in (rcx.base(tok[1]), rcx.base(tok[2]))):
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def test_rc_netlist_is_a_drop_in(rc, pex_netlist):
    text = rc["text"]
    assert magic.subckt_ports(text, F.TOP) == F.PORTS
    assert rcx.unconnected(text, F.PORTS + F.nodeset_nodes()) == []
    n = rcx.counts(text)
    assert n.resistors > 0 and n.caps > 0
    assert n.devices == rcx.counts(pex_netlist.read_text()).devices  # the C-only netlist's devices
    assert rcx.check(text) == []


def test_unconnected_pin_is_caught(rc):
    # Magic 8.3.629 with `extresist threshold 2` left the vss and vcm pins touching nothing
    text = "\n".join(l for l in rc["text"].splitlines()
                     if not (l[:1] in "RC" and "vcm" in l.split()[1:3])) + "\n"
    assert rcx.unconnected(text, F.PORTS) == ["vcm"]


def test_no_resistors_or_caps_is_caught(rc):
    assert "no parasitic resistors" in rcx.check(drop_resistors(rc["text"]))
    no_caps = "\n".join(l for l in rc["text"].splitlines() if not re.match(r"C\d+ ", l)) + "\n"
    assert rcx.check(no_caps) == ["no parasitic capacitors"]


@pytest.mark.parametrize("net", rcx.delay_nets() + rcx.BIAS_NETS + rcx.RAILS)
def test_net_without_resistance_is_caught(rc, net):
    assert rcx.carries_resistance(rc["text"], net)
    problems = rcx.check(drop_resistors(rc["text"], net))
    assert len(problems) == 1 and problems[0].endswith(f" {net} carries no resistance"), problems


# Capacitance: the resistance only spreads it. Against the C-only netlist of the same (flat)
# extraction the RC netlist's capacitance between every two nets, and each net's total, agree
# to rounding (SAME_TOL). Against obtau.pex.spice (the hierarchical extraction of the same GDS
# file) Magic's flat extraction has a little more capacitance to the substrate: 1-3 % on the
# delay nodes and section outputs (PEX_TOL_SIGNAL), up to 12 % on a few small nets (inn, vbs;
# PEX_TOL), 3 % in all. Extresist's own capacitors doubled the coupling (+50 % on the delay
# nodes' totals, +65 % on xxs1_v1p): the planted faults.
SAME_TOL = 1e-3
PEX_TOL_SIGNAL = 0.05
PEX_TOL = 0.15
SIGNAL_NETS = rcx.delay_nets() + rcx.OUTPUT_NETS


def signal_only(text: str) -> str:
    """The capacitors touching a delay node or section output (the rest dropped, for the
    signal-path tolerance)."""
    keep = set(SIGNAL_NETS)
    return "\n".join(l for l in text.splitlines()
                     if not (re.match(r"C\d+ ", l) and not {rcx.base(x) for x in l.split()[1:3]} & keep)) + "\n"


def double_caps(text: str, net: str) -> str:
    """Planted fault: every capacitor on `net` (or its sub-nodes) twice its value."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        if re.match(r"C\d+ ", line) and net in (rcx.base(tok[1]), rcx.base(tok[2])):
            line = f"{tok[0]} {tok[1]} {tok[2]} {2 * magic.spice_number(tok[3]):.6g}"
        out.append(line)
    return "\n".join(out) + "\n"


def test_caps_are_the_c_only_ones_of_the_same_extraction(rc):
    assert rcx.cap_mismatches(rc["text"], rc["c_only"], SAME_TOL, floor=0.0) == []


def signal_off(text: str, reference: str) -> dict[str, float]:
    """The delay nodes and section outputs whose total capacitance in `text` is off that in
    `reference` by more than PEX_TOL_SIGNAL: net -> relative difference."""
    mine, ref = rcx.net_totals(rcx.net_caps(text)), rcx.net_totals(rcx.net_caps(reference))
    rel = {n: mine.get(n, 0.0) / ref[n] - 1 for n in SIGNAL_NETS}
    return {n: round(r, 4) for n, r in rel.items() if abs(r) > PEX_TOL_SIGNAL}


def test_caps_match_the_pex_netlist(rc):
    assert rcx.cap_mismatches(rc["text"], rc["pex"], PEX_TOL) == []
    assert signal_off(rc["text"], rc["pex"]) == {}
    assert rcx.cap_mismatches(signal_only(rc["text"]), signal_only(rc["pex"]), PEX_TOL_SIGNAL, floor=0.0) == []


def test_extresist_caps_are_caught(rc):
    # the netlist as extresist wrote it: the coupling again as capacitance to vss on every sub-node
    same = rcx.cap_mismatches(rc["raw"], rc["c_only"], SAME_TOL, floor=0.0)
    assert same and same[0].startswith("all capacitors"), same[:3]
    assert {f"{n}: total" for n in SIGNAL_NETS} <= {p.split(" fF")[0].rsplit(" ", 1)[0] for p in same}
    pex = rcx.cap_mismatches(rc["raw"], rc["pex"], PEX_TOL)
    assert pex and pex[0].startswith("all capacitors"), pex[:3]
    assert set(signal_off(rc["raw"], rc["pex"])) == set(SIGNAL_NETS)


@pytest.mark.parametrize("net", ["xxs1_v1p", "xxs2_v2n", "outp"])
def test_one_net_doubled_is_caught(rc, net):
    bad = double_caps(rc["text"], net)
    for ref, tol in ((rc["c_only"], SAME_TOL), (rc["pex"], PEX_TOL)):
        problems = rcx.cap_mismatches(bad, ref, tol)
        assert any(p.startswith(f"{net}: total") for p in problems), problems
    assert net in signal_off(bad, rc["pex"])
    assert rcx.cap_mismatches(rc["text"], rc["c_only"], SAME_TOL, floor=0.0) == []  # unplanted


# The trim DAC as the production test sees it on the judged view: the one-tone reading at every code.
# The successive-approximation search assumes it rises with the code; the bias resistor's n-diffusion
# heads are what the kit's model leaves out (Magic extracts 185 ohm a contact). Planted fault: the
# extraction of 0.5 um wide heads (one contact each, about 300 ohm with its local interconnect) put
# back as 300 ohm at each n-diffusion terminal: code 8 then reads slower than code 7.
HEAD_OHM = 300.0


def with_head_resistance(text: str, ohm: float = HEAD_OHM) -> str:
    """Planted fault: `ohm` in series with both terminals of every n-diffusion resistor."""
    out, extra = [], []
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0][:1] in "Xx" and "sky130_fd_pr__res_generic_nd" in tok:
            for k in (1, 2):
                node = f"{tok[k]}_head{tok[0]}"
                extra.append(f"Rhead{len(extra)} {tok[k]} {node} {ohm:g}")
                tok[k] = node
            line = " ".join(tok)
        out.append(line)
    ends = next(i for i in range(len(out) - 1, -1, -1) if out[i].lower().startswith(".ends"))
    return "\n".join(out[:ends] + extra + out[ends:]) + "\n"


def scan(text: str, folder) -> dict:
    from obtau.signoff import run, trim

    folder.mkdir(parents=True, exist_ok=True)
    src = folder / "obtau.rc.spice"
    src.write_text(text)
    return trim.dac_steps(trim.code_scan(src, folder, F.pex_nodeset(), run.EXTRACTED_SOLVER, progress=lambda s: None))


def test_trim_is_monotonic_on_the_netlist_with_resistance(rc, tmp_path):
    got = scan(rc["text"], tmp_path / "as_drawn")
    assert got["ok"], got
    bad = scan(with_head_resistance(rc["text"]), tmp_path / "heads")
    assert not bad["ok"] and not bad["monotonic"], bad


# The pre-layout estimate of the bias resistor's head connections (cells.top.R_HEAD_EST, committed) is the
# extraction's: the connections joining an n-diffusion segment to its neighbour read within HEAD_TOL of it.
# Planted fault: every parasitic resistor doubled.
HEAD_TOL = 0.3


def head_error(text: str) -> float:
    from obtau.cells import top

    got = rcx.resistor_connections(text)
    assert len(got) >= 3, got
    return sum(got) / len(got) / top.R_HEAD_EST - 1


def test_head_estimate_is_the_extracted_one(rc):
    assert abs(head_error(rc["text"])) <= HEAD_TOL
    doubled = "\n".join(f"{t[0]} {t[1]} {t[2]} {2 * float(t[3]):.6g}" if len(t := l.split()) == 4 and l[:1] == "R"
                        else l for l in rc["text"].splitlines()) + "\n"
    assert head_error(doubled) > HEAD_TOL
