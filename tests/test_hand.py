"""Consistency of the hand analysis with the specification it fixes."""

import pytest

from obtau.analysis import hand, spread
from obtau.design import FilterDesign


@pytest.fixture(scope="module")
def numbers():
    d = FilterDesign()
    pr = hand.pair(d)
    return {"noise": hand.noise(d), "current": hand.current(d, pr), "hd3": hand.hd3(d, pr), "d": d}


def test_design_point_inside_limits_in_force(numbers, spec):
    rows = spec["rows"]
    assert numbers["current"]["total_a"] * 1e6 <= rows["active_current"].limit
    assert numbers["noise"]["total_v"] * 1e6 <= rows["noise"].limit
    assert numbers["hd3"]["worst_dbc"] <= rows["hd3"].limit


def test_noise_revision_is_backed_by_the_analysis(numbers, spec):
    """The noise limit was relaxed because the brief's figure needs more current than allowed:
    the analysis must still say so, or the revision has lost its reason.  The specification revises
    it (limit in force above the brief's); should the revision go, so must this test."""
    r = spec["rows"]["noise"]
    assert r.revised and r.limit > r.brief, "the noise row is no longer revised: this test has no subject"
    d = numbers["d"]
    n = numbers["noise"]["total_v"] * 1e6
    cur = numbers["current"]["total_a"]
    need = d.bias_current + (cur - d.bias_current) * (n / r.brief) ** 2
    assert n > r.brief
    assert need * 1e6 > spec["rows"]["active_current"].limit


def test_kit_corner_values_are_read():
    r = spread.rel_spread("res", "sw_sky130_fd_pr__res_xhigh_po_rs")
    c = spread.rel_spread("cap", "sw_cap_mim_ca")
    assert r["low"] < 1 < r["high"] and c["low"] < 1 < c["high"]
    assert spread.resistor_tc1() < 0 < spread.named_tc1("tc1rsn")


def test_ideal_budget_uses_part_of_linearity(spec):
    b = hand.ideal_budget(FilterDesign())
    assert 0 < b["linearity_pct"] < spec["rows"]["linearity"].limit


def test_chosen_load_fits_the_headroom():
    d = FilterDesign()
    hr = hand.headroom(d)
    assert hr["vds_p"] > 0
    assert d.gm_id_load >= hr["gm_id_load_min"]
