"""Block 3: the scaled Gm-C ladder and its ideal ngspice bench (issue 15, part 3)."""

import numpy as np
import pytest

from obtau.benches import ladder as bench
from obtau.synthesis import egd, ladder, zeros
from obtau.synthesis.gmc import Parasitics, response


@pytest.fixture(scope="module")
def lad():
    return bench.design()


def test_the_bench_matches_the_synthesis(build_tmp):
    ib = bench.spec()["ideal_bench"]
    r = bench.run("short")
    assert r["points"] == ib["points_short"]
    assert r["delay_error_max_pct"] <= ib["tolerance_pct"]
    assert r["lowpass_db_error_max"] <= ib["magnitude_tol_db"]
    assert bench.passes(r)
    # the all-pass is flat and the delay ripple is the synthesised one
    t = bench.spec()["target"]
    assert r["allpass_ripple_db"] < 1e-3
    assert r["delay_ripple_pct"] == pytest.approx(100 * t["ripple"], abs=0.02)


@pytest.mark.parametrize("gm,which", [("f3", "delay"), ("lp4", "magnitude")])
def test_a_detuned_transconductor_fails_the_bench(build_tmp, gm, which):
    """10 % on one ladder transconductor moves the delay; 10 % on one lowpass tap moves only the magnitude."""
    ib = bench.spec()["ideal_bench"]
    r = bench.run("short", g_faults={gm: 1.1})
    assert not bench.passes(r)
    if which == "delay":
        assert r["delay_error_max_pct"] > ib["tolerance_pct"]
    else:
        assert r["lowpass_db_error_max"] > ib["magnitude_tol_db"]
        assert r["delay_error_max_pct"] <= ib["tolerance_pct"]


def test_node_model_equals_the_transfer_functions(lad):
    f = np.linspace(0.0, 2 * lad.f_edge, 401)
    v = response(lad.net, f)
    assert np.allclose(v[:, -2], lad.allpass(f), rtol=1e-9, atol=1e-12)
    assert np.allclose(v[:, -1], lad.lowpass(f), rtol=1e-9, atol=1e-12)
    bad = response(lad.net, f, Parasitics(g_faults={"b2": 1.1}))
    assert not np.allclose(bad[:, -2], lad.allpass(f), rtol=1e-3)


def test_band_edge_is_at_f_edge(lad):
    t = bench.spec()["target"]
    tau = lad.delay_s(np.array([0.0, t["band_hi_hz"]]))
    peak = lad.delay_s(np.linspace(0, t["band_hi_hz"], 4001)).max()
    assert tau[1] == pytest.approx((1 - t["ripple"]) * peak, rel=1e-9)


def _node_peaks(lad):
    f = np.linspace(0.0, ladder.SCALE_SPAN * lad.f_edge, 6001)
    return np.abs(response(lad.net, f))[:, : lad.e.order].max(axis=0)


def test_node_scaling(lad):
    """Every integrating node peaks at the input's amplitude from DC to 3 w_c; unscaled, they do not,
    and the outputs are the same either way."""
    assert np.allclose(_node_peaks(lad), 1.0, atol=1e-3)
    raw = ladder.build(lad.e, lad.num, lad.f_edge, lad.design, scaled=False)
    assert not np.allclose(_node_peaks(raw), 1.0, atol=1e-3)
    f = np.linspace(0.0, lad.f_edge, 101)
    assert np.allclose(response(raw.net, f)[:, -2:], response(lad.net, f)[:, -2:], rtol=1e-9, atol=1e-12)


def test_zeros_come_from_nodes_of_the_last_nodes_parity(lad):
    """The lowpass summer reads nodes N, N-2, .., N-K; their weights rebuild N(s) exactly (and a tap
    1 % off does not)."""
    taps = sorted(int(g.inp[1:]) for g in lad.net.gms if g.out == ladder.LP and g.inp != ladder.LP)
    n, k = lad.e.order, 2 * (len(lad.num) - 1)
    assert taps == list(range(n - k, n + 1, 2))
    q = egd.node_polynomials(lad.e.caps)

    def rebuild(beta):
        out = np.zeros(n + 1)
        for j, b in enumerate(beta):
            out[: len(q[n - 1 - 2 * j])] += b * q[n - 1 - 2 * j]
        return out

    want = np.pad(zeros.even_to_ascending(lad.num), (0, n + 2 - 2 * len(lad.num)))
    assert np.allclose(rebuild(lad.beta), want, atol=1e-12)
    assert not np.allclose(rebuild(lad.beta * np.array([1.0, 1.01, 1.0])), want, atol=1e-6)
