"""The routing capacitance read from an extracted netlist (layout.parasitics), on a written case."""

import pytest

from obtau.cells import top
from obtau.layout import parasitics

from conftest import CASES

FF = 1e-15


@pytest.fixture(scope="module")
def caps():
    return parasitics.read(CASES / "pex_snippet.spice")


def test_integrating_nodes(caps):
    # per side: (100 + 80) / 2 to other nets, the 10 fF between the sides counts twice on each side
    assert caps[1]["c1"] == pytest.approx((100 + 80 + 2 * 2 * 10) / 2 * FF)
    assert caps[1]["c2"] == pytest.approx(200 / 2 * FF)
    assert caps[2]["c1"] == pytest.approx(7 / 2 * FF)


def test_section_outputs(caps):
    # o1 belongs to section 1; outp/outn to the last section; a coupling to another section's node counts once
    assert caps[1]["co"] == pytest.approx((2 * 2 * 30 + 40 + 20 + 7) / 2 * FF)
    assert caps[2]["co"] == pytest.approx((50 + 2 * 2 * 5) / 2 * FF)
    assert set(caps) == {1, 2}  # the block input is not a section's node


def test_estimates_land_on_the_nodes(tmp_path):
    p = tmp_path / "obtau.spice"
    top.netlist(p, tp=top.TopParams(c_route=((1e-13, 2e-13, 3e-13), (4e-13, 5e-13, 6e-13))))
    text = (tmp_path / "obtau_est.spice").read_text()
    for node, c in (("o1p", 3e-13), ("o1n", 3e-13), ("outp", 6e-13), ("outn", 6e-13)):
        line = [ln for ln in text.splitlines() if ln.startswith("cest") and f" {node} vss " in ln]
        assert len(line) == 1 and float(line[0].split()[-1]) == pytest.approx(c), node
    assert "cest" not in p.read_text()  # the block's own netlist carries no estimate
