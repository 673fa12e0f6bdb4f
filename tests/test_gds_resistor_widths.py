"""Every kit resistor of the schematic is at a width the kit offers (issue 12): the typical
build's netlist (sim/tt/obtau.spice, what the layout draws and the simulator runs) parsed as
the layout reads it. The kit draws sky130_fd_pr__res_xhigh_po at 0.35, 0.69, 1.41, 2.85 and
5.73 um only (one generator per width; kit.xhigh_generator refuses any other)."""

import re
from pathlib import Path

from obtau.layout import kit, netparse


def _netlist(typical_build) -> Path:
    p = Path(typical_build["build"]) / "sim" / "tt" / "obtau.spice"
    assert p.exists(), p
    return p


def test_every_xhigh_po_of_the_schematic_is_at_a_kit_width(typical_build):
    _, devs = netparse.read(_netlist(typical_build))
    res = [d for d in devs if d.model == "sky130_fd_pr__res_xhigh_po"]
    assert res, "no xhigh_po in the netlist"
    bad = kit.off_kit_widths(devs)
    assert not bad, f"xhigh_po at widths the kit does not offer {tuple(kit.XHIGH_WIDTHS)}: {bad}"


def test_a_planted_off_kit_width_is_reported(typical_build, tmp_path):
    """The same netlist with one xhigh_po moved to w = 5.0 um (the width issue 12 found)."""
    text = _netlist(typical_build).read_text()
    planted, n = re.subn(r"(sky130_fd_pr__res_xhigh_po\s*\n?\+?\s*w=')([0-9.]+)(')", r"\g<1>5.0\g<3>", text, count=1)
    assert n == 1
    p = tmp_path / "planted.spice"
    p.write_text(planted)
    _, devs = netparse.read(p)
    bad = kit.off_kit_widths(devs)
    assert len(bad) == 1 and bad[0].endswith("w=5"), bad
