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
    return {"info": info, "text": (work / "obtau.rc.spice").read_text()}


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
