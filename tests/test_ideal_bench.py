"""The ideal behavioural bench proves the measurement code against H(s) within the spec tolerance."""

import numpy as np
import pytest

from obtau import measure
from obtau.benches import ideal, ideal_filter, ngspice
from obtau.design import FilterDesign, filter_network, synthesis
from obtau.synthesis.gmc import Parasitics, response


def test_ngspice_group_delay_matches_H(build_tmp, spec):
    tol = spec["ideal_bench"]["tolerance_pct"]
    r = ideal.run("short")
    assert r["points"] == spec["ideal_bench"]["points_short"]
    assert r["delay_error_max_pct"] <= tol
    # and the figures later benches reuse agree with those of H(s)
    m, h = r["measured"], r["from_H"]
    assert m["delay_swing_s"] == pytest.approx(h["delay_swing_s"], rel=tol / 100)
    assert m["linearity_pct"] == pytest.approx(h["linearity_pct"], abs=0.05)
    assert m["ripple_db"] < 0.01


def test_bench_catches_a_detuned_netlist(build_tmp, spec, monkeypatch):
    """Plant a 10 % error in one transconductor of the ideal netlist: the bench must see it."""
    tol = spec["ideal_bench"]["tolerance_pct"]
    real = ideal_filter.netlist

    def detuned(net):
        text = real(net)
        g = next(g for g in net.gms if g.name == "f1")
        return text.replace(f"{g.g / 2:.9e}", f"{1.1 * g.g / 2:.9e}")

    monkeypatch.setattr(ideal_filter, "netlist", detuned)
    r = ideal.run("short")
    assert r["delay_error_max_pct"] > tol


def test_node_model_equals_H(spec):
    t = spec["target"]
    f = np.linspace(0, t["band_hi_hz"], 401)
    h = response(filter_network(), f)[:, -1]
    assert np.allclose(h, synthesis().H(1j * f / t["f_norm_hz"]), rtol=1e-9, atol=1e-12)


def test_measurements_on_known_curves():
    f = np.linspace(0, 10e6, 1001)
    tau0 = 50e-9
    h = np.exp(-1j * 2 * np.pi * f * tau0)  # a pure delay
    assert np.allclose(measure.group_delay(f, h), tau0, rtol=1e-9)
    tau = 100e-9 - 5e-15 * f + 1e-9 * np.cos(2 * np.pi * f / 5e6)  # whole periods: orthogonal to any line
    assert measure.linearity_pct(f, tau) == pytest.approx(100 * 1e-9 / measure.delay_swing(tau), rel=1e-3)
    assert measure.ripple_db(np.array([1.0, 10 ** (-0.5 / 20)])) == pytest.approx(0.5)


def test_a_halved_gm_breaks_the_allpass():
    f = np.linspace(0, 10e6, 401)
    net = filter_network()
    good = measure.summary(f, response(net, f)[:, -1], 0, 10e6)
    bad = measure.summary(f, response(net, f, Parasitics(g_faults={"q1": 0.5}))[:, -1], 0, 10e6)
    assert good["ripple_db"] < 1e-6 and bad["ripple_db"] > 1.0
