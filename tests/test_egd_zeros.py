"""Block 3: even numerator zeros of the lowpass output (issue 15, part 2) and chapter 4's bandpass target."""

import numpy as np
import pytest
from test_egd import solved  # one cache of solutions for both files

from obtau import measure
from obtau.synthesis import egd, egd_report, zeros

PEAK_TOL_DB = 1e-6  # the criterion's 0 dB bound, read on a grid finer than the solver's


def meets_criterion(e, num):
    """Empty when num keeps the criterion: no higher than 0 dB (or 1/D's own peak), no zero in the band."""
    f, own = zeros.figures(e, num), zeros.figures(e, np.array([1.0]))
    bad = []
    if f["peak_db"] > max(0.0, own["peak_db"]) + PEAK_TOL_DB:
        bad.append(f"peaks at {f['peak_db']:.3g} dB")
    if not f["band_zero_free"]:
        bad.append("a zero inside the band")
    return bad


def test_n6_zeros():
    e = solved(6, 0.05)
    db = [zeros.figures(e, zeros.flatten(e, k))["at_wc_db"] for k in (0, 2, 4)]
    assert db[0] == pytest.approx(e.lowpass_db_at_wc(), abs=1e-9)
    assert db[0] < db[1] < db[2] < 0.0
    for k in (2, 4):
        num = zeros.flatten(e, k)
        assert len(num) == k // 2 + 1 and num[0] == 1.0
        assert meets_criterion(e, num) == []


def test_the_bound_is_tight():
    """A second-order numerator 1 % beyond the optimum rises above 0 dB; one with a zero in the band is seen."""
    e = solved(6, 0.05)
    num = zeros.flatten(e, 2)
    assert meets_criterion(e, num * np.array([1.0, 1.01])) == ["peaks at %.3g dB" % zeros.figures(
        e, num * np.array([1.0, 1.01]))["peak_db"]]
    inband = np.array([1.0, 1.0 / (0.5 * e.wc) ** 2])  # N(jw) = 1 - (w / (w_c/2))^2
    assert "a zero inside the band" in meets_criterion(e, inband)


def test_zeros_leave_the_delay_alone():
    e = solved(6, 0.05)
    w = np.linspace(0.0, e.wc, 4001)
    with_zeros = e.lowpass(w, zeros.even_to_ascending(zeros.flatten(e, 4)))
    tau = measure.group_delay(w / (2 * np.pi), with_zeros)
    assert np.allclose(tau, e.delay(w) / 2, rtol=1e-5)


def test_the_report_k2_figure_needs_an_overshoot():
    """-8.27 dB at w_c with a second-order numerator only comes with the magnitude above 0 dB; with
    that overshoot allowed, the same programme reproduces it."""
    e = solved(6, 0.05)
    k2 = egd_report.report_k2(e)
    assert k2["peak_db"] > 0.1
    assert -k2["a1"] > k2["bound"]
    assert k2["relaxed_db"] == pytest.approx(egd_report.PUBLISHED["lowpass_db_at_wc_k2"], abs=0.01)


@pytest.mark.parametrize("order", range(egd.ORDER_MIN, egd.ORDER_MAX + 1))
def test_highest_numerator_at_every_order(order):
    e = solved(order, 0.05)
    num = zeros.flatten(e, 2 * ((order - 2) // 2))  # the highest even order up to N - 2
    assert meets_criterion(e, num) == []
    assert zeros.figures(e, num)["min_band_db"] >= zeros.figures(e, np.array([1.0]))["min_band_db"] - 1e-9


@pytest.mark.parametrize("k", [1, 3, -2, 6])
def test_bad_numerator_order(k):
    with pytest.raises(egd.EgdError):
        zeros.flatten(solved(6, 0.05), k)


def test_chapter4_bandpass_capacitors():
    """The report's chapter-4 example (N = 6, peak 1.25, r = 0.05): its printed capacitors, in its order."""
    pub = egd_report.PUBLISHED["bandpass"]
    b = egd.bandpass(pub["order"], pub["ripple"], pub["peak"])
    tgt = egd.targets(6, 0.05)[1:] + 0.25
    assert np.max(np.abs(b.ext.tau[1:] - tgt)) < 1e-6
    assert b.wc == pytest.approx(solved(6, 0.05).wc, rel=1e-9)
    assert np.allclose(b.caps, pub["caps"], rtol=5e-3)
    assert b.caps.sum() == pytest.approx(pub["sum"], rel=2e-3)
    # the caps reversed (C_1 at the far end) would not match
    assert not np.allclose(b.caps[::-1], pub["caps"], rtol=5e-2)
