"""Pass marks of the synthesis: E(s) Hurwitz, phase on the prescribed points, eq. (2) as coded."""

import math

import numpy as np
import pytest

from obtau.synthesis import SynthesisError, synthesize
from obtau.synthesis import henk


def test_target_is_hurwitz_and_hits_its_phase(spec):
    t = spec["target"]
    r = synthesize(t["slope"], t["tau0"], t["order"])
    assert r.hurwitz
    assert all(root.real < 0 for root in r.roots)
    assert r.phase_error_max < 1e-9
    assert np.isclose(r.E[0], 1.0)  # monic
    assert len(r.biquads) == t["order"] // 2 and not r.first_order


def _alpha_direct(w, phi):
    """alpha_i solved directly from arg E_{i+1}(j W_{i+1}) = phi_{i+1}: an independent check of eq. (2)."""
    out = [w[1] / math.tan(phi[1])]
    e_prev, e_cur = np.array([1.0]), np.array([1.0, out[0]])
    for i in range(1, len(w) - 1):
        x = w[i + 1]
        a = np.polyval(e_cur, 1j * x) * np.exp(-1j * phi[i + 1])
        b = (w[i] ** 2 - x**2) * np.polyval(e_prev, 1j * x) * np.exp(-1j * phi[i + 1])
        alpha = -b.imag / a.imag
        out.append(alpha)
        e_prev, e_cur = e_cur, np.polyadd(alpha * e_cur, np.polymul([1, 0, w[i] ** 2], e_prev))
    return out


@pytest.mark.parametrize("slope,tau0,order", [(-4, 6.09, 4), (1, 2.5, 4), (-4, 6.09, 5), (-2, 4.0, 3)])
def test_continued_fraction_equals_direct_solution(slope, tau0, order):
    w = np.linspace(0, 1, order + 1)
    phi = henk.prescribed_phase(slope, tau0, w)
    assert np.allclose(henk.alphas(w, phi), _alpha_direct(w, phi), rtol=1e-9, atol=1e-12)


def test_positive_slope_example_is_hurwitz():
    r = synthesize(1.0, 2.5, 4)
    assert r.hurwitz and r.phase_error_max < 1e-9


def test_group_delay_formula_matches_phase_derivative(spec):
    t = spec["target"]
    r = synthesize(t["slope"], t["tau0"], t["order"])
    w = np.linspace(0, 1.2, 24001)
    num = -np.gradient(np.unwrap(np.angle(r.H(1j * w))), w)
    assert np.allclose(r.group_delay(w)[5:-5], num[5:-5], rtol=1e-6)


def test_non_hurwitz_target_is_refused_with_the_root():
    with pytest.raises(SynthesisError) as e:
        synthesize(-4.0, 6.09, 6)
    msg = str(e.value)
    assert "not Hurwitz" in msg and "tau_g = -4*W + 6.09, N = 6" in msg and "root" in msg


def test_phase_error_check_detects_a_missed_point():
    # N = 1 cannot reach 4.09 rad (a first-order E tops out at pi/2): the fraction matches only
    # tan(phi), and the check on the continuous phase must report the miss of pi.
    r = synthesize(-4.0, 6.09, 1)
    assert r.phase_error_max == pytest.approx(math.pi, rel=1e-6)


@pytest.mark.parametrize("order", [0, 13, -1])
def test_order_out_of_range(order):
    with pytest.raises(SynthesisError):
        synthesize(-4.0, 6.09, order)
