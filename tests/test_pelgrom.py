"""The mismatch arithmetic of hand analysis section 16 (analysis/pelgrom.py), without the ngspice decks."""

import re

import numpy as np
import pytest

from obtau.analysis import pelgrom as P
from obtau.design import FilterDesign, filter_network
from obtau.synthesis.gmc import response


@pytest.fixture(scope="module")
def sens():
    d = FilterDesign()
    return d, filter_network(d), P.sensitivities(d)


def _detuned(net, name, delta):
    f, sel = P.grid()
    return P.figures(f, P.fast_output(P.scaled(net, {name: 1.0 + delta}), f), sel)


def test_batched_solver_is_the_node_model(sens):
    _, net, s = sens
    f = np.linspace(0.0, 10e6, 41)
    assert np.allclose(P.fast_output(net, f), response(net, f)[:, -1], rtol=1e-7, atol=0)
    assert s.check < 1e-7


@pytest.mark.parametrize("name, delta", [("q2", 0.02), ("x2", -0.02), ("y1", 0.015)])
def test_planted_gm_error_gives_the_predicted_ripple(sens, name, delta):
    """One Gm detuned by a known amount: the full network's ripple is what the sensitivity predicts."""
    _, net, s = sens
    i = [n for n, _, _ in s.names].index(name)
    got = _detuned(net, name, delta)["ripple_db"]
    assert got > 0.1  # the planted error shows
    assert got == pytest.approx(s.ripple_per_pct[i] * abs(delta) * 100, rel=0.05)


@pytest.mark.parametrize("name, delta", [("y1", -0.01), ("f1", 0.02), ("c2_1", 0.01)])
def test_planted_error_gives_the_predicted_linearity(sens, name, delta):
    _, net, s = sens
    i = [n for n, _, _ in s.names].index(name)
    got = _detuned(net, name, delta)["linearity_pct"]
    want = s.nominal["linearity_pct"] + s.linearity_per_pct[i] * delta * 100
    assert abs(got - s.nominal["linearity_pct"]) > 0.3
    assert got == pytest.approx(want, abs=0.05)


def test_elements_that_keep_the_all_pass_give_no_ripple(sens):
    """g12, g21, C1, C2 move the poles and zeros together; gL scales the output: no ripple."""
    _, _, s = sens
    for (name, lab, _), r in zip(s.names, s.ripple_per_pct):
        if lab in ("g12", "g21", "gL", "C1", "C2"):
            assert r < 1e-9, name
        else:
            assert r > 0.1, name


def test_linearised_monte_carlo_follows_the_full_network(sens):
    d, net, s = sens
    counts = P.unit_counts(d)
    sig = P.element_sigmas(s, {"AB": 0.003, "C": 0.003}, counts, net)
    z = P.draws(200, len(sig))
    lin, full = P.linear_mc(s, sig, z), P.full_mc(net, s, sig, z)
    assert np.max(np.abs(lin["ripple"] - full["ripple"])) < 0.02
    assert np.max(np.abs(lin["linearity"] - full["linearity"])) < 0.1


def test_unit_counts_are_what_the_cells_draw():
    """unit_counts against the transconductor generator: each input device of a pair of n units is m = 2 n."""
    import io

    import hdl21 as h

    from obtau.cells.biquad import cells
    from obtau.cells.gmcell import GmCell, GmCellParams
    from obtau.cells.top import targets

    d = FilterDesign()
    c = P.unit_counts(d)
    lab = {"gi": "i", "gq": "q", "g12": "f", "g21": "l", "gx": "x", "gy": "y", "gl": "o"}
    for k, t in enumerate(targets(d), 1):
        for role in cells(d.damping, d.cmff):
            p = GmCellParams(gms=tuple(t[n] for n, _, _ in role.pairs), gm_ref=1.3e-4, i_ref=1.7e-5,
                             g_unit=getattr(d, role.unit))
            buf = io.StringIO()
            h.netlist(GmCell(p), buf, fmt="spice")
            text = buf.getvalue()
            for j, (n, _, _) in enumerate(role.pairs):
                m = re.search(rf"^xmin{j}a\n(?:\+ .*\n)*?\+ .*m='(\d+)'", text, flags=re.M)
                assert m, (k, role.name, n)
                assert int(m.group(1)) == 2 * c[f"{lab[n]}{k}"], (k, n)
    assert sorted(set(c.values())) == [1, 2]  # the design's pairs are one or two units


def test_required_area_goes_as_sigma_squared(sens):
    """Doubling the unit pair's sigma needs four times the area (the capacitors' own mismatch, unchanged, keeps
    it from being exact)."""
    d, net, s = sens
    counts = P.unit_counts(d)
    z = P.draws(3000, len(s.names))
    k1 = P.required_area(s, {"AB": 0.01, "C": 0.01}, counts, net, z)
    k2 = P.required_area(s, {"AB": 0.02, "C": 0.02}, counts, net, z)
    assert 1.0 < k1["k"] < 1e3
    assert k2["k"] / k1["k"] == pytest.approx(4.0, rel=0.01)
    # at the solved area the linearised 3-sigma figures sit on the targets (the binding one) and within the other
    sig = P.element_sigmas(s, {"AB": 0.01, "C": 0.01}, counts, net, k1["k"])
    mc = P.linear_mc(s, sig, z)
    assert mc["ripple_3s"] <= P.RIPPLE_TARGET_DB * 1.001
    assert mc["linearity_3s"] <= P.LINEARITY_TARGET_PCT * 1.001
    assert max(mc["ripple_3s"] / P.RIPPLE_TARGET_DB, mc["linearity_3s"] / P.LINEARITY_TARGET_PCT) > 0.99


def test_mismatch_deck_draws_every_half():
    """Each copy's input device is two instances of m = 1 (one mismatch draw per half), with the kit's mismatch
    switch in the library the deck includes."""
    from obtau.signoff.corners import Corner, library

    u = P.Unit("AB", 0.55, 0.5, 6.5, 1.0, 2.7)
    lib = library(Corner("tt", "nom", "nom", 1.2, 27.0, mismatch=True))
    deck = P._deck(f".include {lib}", [u], 3, (7.0, 8.0), 1001, {n: 0.5 for n in P.LEVELS})
    halves = re.findall(r"^x\S+h[12] .* sky130_fd_pr__nfet_01v8_lvt w=0.55 l=0.5 ", deck, flags=re.M)
    assert len(halves) == 3 * 2 * 2
    assert " m=" not in deck
    assert "MC_MM_SWITCH=1" in lib.read_text()
    assert ".options seed=1001" in deck
