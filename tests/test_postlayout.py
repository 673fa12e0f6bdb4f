"""Post-layout: the layout of this session's calibrated netlist, extracted with parasitic R and C, simulated with the
sign-off benches (short form) at typical and at the specification's CI corners, each part
trimmed by the production test, and held against the specification.  Where the extracted
filter does not meet a row, the (condition, row) pair is in tests/cases/known_failures.toml
under [[postlayout]]; the test asserts the failures are exactly those, and leaves the figures in
build/ci/ledger/postlayout.json for the printed list (python -m obtau.signoff.ledger)."""

import pytest

from obtau import specification
from obtau.benches import ngspice
from obtau.layout import filter as F
from obtau.layout import magic
from obtau.signoff import corners, ledger, run


@pytest.fixture(scope="module")
def pex(pex_netlist):
    return pex_netlist


@pytest.fixture(scope="module")
def rc(pex_netlist):
    """The judged extracted view: the same layout's netlist with parasitic R and C (conftest.pex_netlist)."""
    return pex_netlist.parent / run.EXTRACTED


@pytest.fixture(scope="module")
def post(typical_build, rc):
    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        res = run.signoff("short", ("matrix",), corners=[corners.typical()] + corners.ci_corners(), tag="pex",
                          src=rc, nodeset=F.pex_nodeset(), progress=lambda s: None, chirp_bench=False,
                          results="postlayout", solver=run.EXTRACTED_SOLVER)
    finally:
        ngspice.BUILD = saved
    ledger.record("postlayout", ledger.from_signoff(run.figures_for_check(res["matrix"])))
    return res["matrix"]


def known() -> set[tuple[str, str]]:
    return ledger.pairs("postlayout")


def test_extraction_carries_parasitics(pex):
    par = magic.count_parasitics(pex.read_text())
    assert par.caps > 0 and par.cap_total_f > 0


def test_every_bench_measured_post_layout(post):
    assert len(post) == 1 + len(corners.ci_corners())
    for r in post:
        missing = [k for _, k in run.ROWS if r.get(k) is None]
        assert not missing, f"{r['label']}: no figure for {missing}"


def test_post_layout_failures_are_exactly_the_ledger(post):
    rows = specification.rows()
    got = {(f["key"], f["row"]) for f in run.figures_for_check(post) if not rows[f["row"]].passes(f["value"])}
    want = known()
    assert not got - want, f"new post-layout failures: {sorted(got - want)}"
    assert not want - got, f"post-layout rows that now pass: take them out of the ledger: {sorted(want - got)}"


def test_the_typical_part_trims_at_the_mid_code(typical_build, rc):
    """The time scale is centred (benches.ac.centre) on the schematic with the layout's estimates: routing
    capacitance on the delay nodes and the section outputs, and the bias resistor's head connections
    (cells.top.R_HEAD_EST, which the kit's resistor model leaves out). So the judged view, the netlist with
    resistance of the same GDS, is picked at the mid code by the production test, give or take one.
    (Before the head estimate it trimmed two codes high and ss/nom/high/1.14V/85C ran out of codes.)"""
    from obtau.cells import top
    from obtau.signoff import trim

    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        t = corners.typical()
        code = trim.choose([corners.Corner(t.fet, t.res, t.cap, 0, 0)], progress=lambda s: None, src=rc,
                           nodeset=F.pex_nodeset(), options=run.EXTRACTED_SOLVER)[(t.fet, t.res, t.cap)]
    finally:
        ngspice.BUILD = saved
    assert abs(code - top.TRIM_MID) <= 1, f"typical extracted part (with resistance) trims at code {code}"
