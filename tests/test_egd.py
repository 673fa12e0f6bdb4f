"""Block 3: the equiripple group-delay solver of the singly terminated Gm-C ladder (issue 15, part 1).

Every property is checked on the solver's own result and shown to fail on a planted fault."""

import json
import subprocess
import sys
from functools import lru_cache

import numpy as np
import pytest
from numpy.polynomial import polynomial as P

from obtau import cli
from obtau.synthesis import egd

EXTREMA_TOL = 1e-6  # s, the tolerance on every delay extremum (peak delay 1 s)
CASES = [(n, 0.05) for n in range(egd.ORDER_MIN, egd.ORDER_MAX + 1)] + [
    (n, r) for n in (4, 7, 12) for r in (0.01, 0.5)]


@lru_cache(maxsize=None)
def solved(order, ripple):
    return egd.synthesize(order, ripple)


def dense_extrema(d, wc):
    """The delay's extrema found on a dense grid from D(s) alone (no pole formula, no Newton):
    DC, then every interior local max/min below 1.05 wc, refined by a parabola through three points."""
    w = np.linspace(0.0, 1.05 * wc, 200001)
    tau = egd.delay_from_polynomial(d, w)
    dt = np.diff(tau)
    i = np.nonzero(dt[:-1] * dt[1:] < 0)[0] + 1
    a, b, c = tau[i - 1], tau[i], tau[i + 1]
    return np.concatenate([[tau[0]], b - (a - c) ** 2 / (8.0 * (a - 2.0 * b + c))])


def failures(res, caps=None, ap_gain=2.0, ss=None, wc=None):
    """What is wrong with a solution (empty when it is right).  Planted faults: `caps` replaces the
    capacitors the state-space model is built from, `ss` the model itself, `ap_gain` the all-pass
    output's weight on V1, `wc` the band edge."""
    caps = res.caps if caps is None else np.asarray(caps)
    wc = res.wc if wc is None else wc
    bad = []
    ex = dense_extrema(res.D, res.wc)
    if len(ex) != res.order:
        bad.append(f"{len(ex)} extrema")
    elif np.max(np.abs(ex - res.target)) > EXTREMA_TOL:
        bad.append(f"extrema off target by {np.max(np.abs(ex - res.target)):.2e}")
    ss = ss or egd.state_space(caps)
    w = np.linspace(0.0, 1.5 * res.wc, 301)
    tau_ss = ss.group_delay(w)
    if not np.allclose(tau_ss, res.delay(w), rtol=1e-9, atol=1e-12):
        bad.append("state-space delay differs from D(s)")
    if not res.hurwitz or not np.all(np.real(np.linalg.eigvals(ss.A)) < 0):
        bad.append("not Hurwitz")
    h, _ = ss.response(w, np.r_[ap_gain, np.zeros(res.order - 1)], -1.0)
    if np.max(np.abs(np.abs(h) - 1.0)) > 1e-9:
        bad.append("all-pass magnitude is not 1")
    lp, _ = ss.response(w, ss.c_lp, 0.0)
    if not np.allclose(lp, res.lowpass(w), rtol=1e-9):
        bad.append("the last node is not 1/D(s)")
    # the band edge: the delay is 1 - r there, above it in the band and below it beyond
    r = res.ripple
    if abs(res.delay(np.array([wc]))[0] - (1.0 - r)) > 1e-9:
        bad.append("the delay at w_c is not 1 - r")
    band = np.linspace(0.0, wc, 2001)
    if np.any(res.delay(band) < 1.0 - r - 1e-9) or res.delay(band).max() > 1.0 + 1e-9:
        bad.append("the delay leaves [1 - r, 1] inside the band")
    if np.any(res.delay(np.linspace(1.0001 * wc, 4.0 * wc, 500)) >= 1.0 - r):
        bad.append("the delay comes back to 1 - r beyond w_c")
    return bad


@pytest.mark.parametrize("order,ripple", CASES)
def test_solution(order, ripple):
    res = solved(order, ripple)
    assert len(res.ext.tau) == order
    assert res.extrema_error <= EXTREMA_TOL
    assert res.D[0] == 1.0 and len(res.D) == order + 1
    assert np.all(res.caps > 0)
    assert failures(res) == []


def test_planted_faults_are_caught():
    res = solved(6, 0.05)
    # a capacitor off by 1e-4: its D(s) no longer meets the targets within 1e-6 ...
    caps = res.caps.copy()
    caps[2] *= 1.0001
    wrong = egd.Egd(6, 0.05, caps, egd.denominator(caps), egd.poles_of(caps), res.ext, res.wc, res.trace)
    assert any("extrema off target" in b for b in failures(wrong))
    # ... and a state-space model built from other capacitors than D(s)
    assert "state-space delay differs from D(s)" in failures(res, caps=caps)
    assert "the last node is not 1/D(s)" in failures(res, caps=caps)
    # the all-pass output weighted 2.02 V1 - Vi is not an all-pass
    assert "all-pass magnitude is not 1" in failures(res, ap_gain=2.02)
    # the ladder with the sign eq. (2.2) prints
    g = egd.gm_matrix(6)
    g[1, 0] = -1.0
    printed = egd.StateSpace(g / res.caps[:, None], egd.state_space(res.caps).B, *_outputs(6))
    assert "not Hurwitz" in failures(res, ss=printed)
    # a band edge 1 % off either way
    assert "the delay at w_c is not 1 - r" in failures(res, wc=1.01 * res.wc)
    assert "the delay comes back to 1 - r beyond w_c" in failures(res, wc=0.99 * res.wc)


def _outputs(n):
    ss = egd.state_space(np.ones(n))
    return ss.c_ap, ss.d_ap, ss.c_lp


def test_the_printed_sign_of_eq_2_2_is_not_the_ladder():
    """The report prints C dV2/dt = -Gm V1 - Gm V3; with -Gm V2 at node 1 that loop is regenerative."""
    g = egd.gm_matrix(6)
    g[1, 0] = -1.0
    a = g / solved(6, 0.05).caps[:, None]
    assert np.max(np.real(np.linalg.eigvals(a))) > 0
    assert np.max(np.real(egd.poles_of(solved(6, 0.05).caps))) < 0


def test_allpass_numerator_is_the_mirror_image():
    """2 V1 - Vi = (-1)^(N+1) D(-s)/D(s), coefficient by coefficient."""
    for order in (5, 6):
        res = solved(order, 0.05)
        q = egd.node_polynomials(res.caps)
        num = P.polysub(2.0 * q[0], res.D)
        assert np.allclose(num, res.allpass_sign * egd.mirror(res.D), rtol=1e-12, atol=1e-15)
        # every node polynomial Q_k is even or odd in s: the lossless part of the ladder
        for k, qk in enumerate(q[:-1], 1):
            par = (order - k) % 2
            assert np.allclose(qk[1 - par::2], 0.0, atol=1e-15), k


def test_report_lowpass_at_wc():
    """The report's -16.45 dB (chapter 5, N = 6; the ripple of its running example, 0.05 s)."""
    assert solved(6, 0.05).lowpass_db_at_wc() == pytest.approx(-16.45, abs=0.01)


def test_initialisation_meets_the_dc_target():
    for order in (5, 6):
        c = egd.initial_caps(order, 0.05)
        ex = egd.extrema(egd.poles_of(c))
        assert len(ex.tau) == order
        assert ex.tau[0] == pytest.approx(egd.targets(order, 0.05)[0], rel=1e-12)


def test_step_control_retries_at_a_smaller_step():
    """A step modifier too large for the first try (gamma = 3 drives a capacitor negative): the solve
    restarts from the last converged state with gamma and the jump halved, and still converges."""
    res = egd.synthesize(6, 0.05, gamma0=3.0)
    assert res.extrema_error <= EXTREMA_TOL and failures(res) == []
    tries = res.trace.tries
    assert not tries[0]["ok"] and "not positive" in tries[0]["why"]
    assert tries[1]["gamma"] == 1.5 and tries[1]["p"] == 0.5
    assert all(t["ok"] for t in tries[-2:]) and tries[-1]["to"] == 1.0


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "obtau.cli", "egd", *args], capture_output=True, text=True)


def test_cli_json():
    p = run_cli("--order", "6", "--ripple", "0.05", "--numerator", "2", "--json")
    assert p.returncode == 0, p.stderr
    d = json.loads(p.stdout)
    assert {"D", "caps", "wc", "delay_extrema", "lowpass_db_at_wc", "num", "lowpass_db_at_wc_with_zeros"} <= set(d)
    res = solved(6, 0.05)
    assert d["D"][0] == 1.0 and np.allclose(d["D"], res.D) and np.allclose(d["caps"], res.caps)
    assert np.allclose(d["delay_extrema"], egd.targets(6, 0.05), atol=EXTREMA_TOL)
    assert len(d["num"]) == 2 and d["num"][0] == 1.0
    assert d["lowpass_db_at_wc_with_zeros"] > d["lowpass_db_at_wc"]


def test_cli_bandpass_target(capsys):
    """--peak: chapter 4's normalised bandpass-shaped delay (the report's example)."""
    assert cli.main(["egd", "--order", "6", "--ripple", "0.05", "--peak", "1.25", "--json"]) == 0
    d = json.loads(capsys.readouterr().out)
    assert d["peak"] == 1.25 and d["extrema_error"] < EXTREMA_TOL
    assert np.allclose(d["delay_extrema"][1:], egd.targets(6, 0.05)[1:] + 0.25, atol=EXTREMA_TOL)
    assert d["wc"] == pytest.approx(solved(6, 0.05).wc, rel=1e-9)


@pytest.mark.parametrize("args,words", [
    (["--order", "3", "--ripple", "0.05"], "order 3 out of range"),
    (["--order", "13", "--ripple", "0.05"], "order 13 out of range"),
    (["--order", "6", "--ripple", "0"], "ripple 0 out of range"),
    (["--order", "6", "--ripple", "1"], "ripple 1 out of range"),
    (["--order", "6", "--ripple", "-0.1"], "out of range"),
    (["--order", "6", "--ripple", "nan"], "not a finite number"),
    (["--order", "6", "--ripple", "0.05", "--numerator", "3"], "must be even"),
    (["--order", "6", "--ripple", "0.05", "--numerator", "6"], "must be even"),
    (["--order", "six", "--ripple", "0.05"], "not an integer"),
    (["--order", "6", "--ripple", "0.05", "--peak", "0.9"], "peak 0.9 must be"),
])
def test_cli_bad_input(args, words, capsys):
    with pytest.raises(SystemExit) as e:  # argparse's own errors leave through sys.exit
        sys.exit(cli.main(["egd", *args]))
    assert e.value.code == 2
    out = capsys.readouterr()
    assert out.out == "" and len(out.err.strip().splitlines()) == 1 and words in out.err


def test_cli_bad_input_from_the_shell():
    p = run_cli("--order", "13", "--ripple", "0.05")
    assert p.returncode == 2 and p.stdout == "" and len(p.stderr.strip().splitlines()) == 1


def test_cli_no_convergence(monkeypatch, capsys):
    monkeypatch.setattr(egd, "ITER_MAX", 1)
    assert cli.main(["egd", "--order", "8", "--ripple", "0.05"]) == 2
    err = capsys.readouterr().err
    assert len(err.strip().splitlines()) == 1 and "did not converge" in err
