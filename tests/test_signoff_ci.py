"""The CI subset of the sign-off: every bench's short form at the specification's extreme CI
corners and over its first Monte Carlo seeds, trimmed as the production test trims, held
against the specification.

The block does not yet meet every row at every condition (milestone 2 open): the set of
(condition, row) pairs that fail must be exactly the ledger in tests/cases/known_failures.toml.
"""

import tomllib

import pytest

from obtau import specification
from obtau.benches import ngspice
from obtau.signoff import check, corners, run

from conftest import CASES


@pytest.fixture(scope="module")
def ci(typical_build):
    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        res = run.signoff("short", ("matrix", "mc"), corners=corners.ci_corners(), mc_runs=corners.ci_runs(),
                          tag="ci", progress=lambda s: None)
        # the check over this module's results only (the typical run and the CI subset)
        figs = [f for f in check.gather(typical_build["build"] / "results")
                if f["bench"] == "ac_tt_schematic" or f["bench"].startswith("ci_")]
        verdicts, unknown = check.judge(figs, specification.rows())
    finally:
        ngspice.BUILD = saved
    return {"res": res, "verdicts": verdicts, "unknown": unknown}


def known_failures() -> set[tuple[str, str]]:
    data = tomllib.loads((CASES / "known_failures.toml").read_text())
    return {(f["condition"], r) for f in data.get("fail", []) for r in f["rows"]}


def failing(res: dict) -> set[tuple[str, str]]:
    rows = specification.rows()
    out = set()
    for part in ("matrix", "mc"):
        for f in run.figures_for_check(res[part]):
            if not rows[f["row"]].passes(f["value"]):
                out.add((f["key"], f["row"]))
    return out


def test_ci_subset_is_the_specifications():
    names = {c.name for c in corners.matrix()}
    cs = corners.ci_corners()
    assert len(cs) >= 2 and all(c.name in names for c in cs)
    assert 0 < corners.ci_runs() <= specification.load()["montecarlo"]["runs"]


def test_every_bench_measured_at_every_ci_condition(ci):
    for part in ("matrix", "mc"):
        n = len(corners.ci_corners()) if part == "matrix" else corners.ci_runs()
        assert len(ci["res"][part]) == n
        for r in ci["res"][part]:
            missing = [k for _, k in run.ROWS if r.get(k) is None]
            assert not missing, f"{r['label']}: no figure for {missing}"


def test_failing_rows_are_exactly_the_ledger(ci):
    got, want = failing(ci["res"]), known_failures()
    assert not got - want, f"new failures against the specification: {sorted(got - want)}"
    assert not want - got, f"rows that now pass: take them out of the ledger: {sorted(want - got)}"


def test_the_check_fails_where_the_ledger_says(ci):
    """obtau check, over the typical and CI results, names every failing row of the ledger."""
    assert not ci["unknown"]
    failed_rows = {v.row.id for v in ci["verdicts"] if v.measured and not v.ok}
    assert failed_rows == {r for _, r in known_failures()}


def test_a_planted_figure_beyond_its_limit_is_caught(ci):
    """A figure pushed past its limit at a condition where it passes must show up as a new failure."""
    rows = specification.rows()
    res = {p: [dict(r) for r in ci["res"][p]] for p in ("matrix", "mc")}
    known = known_failures()
    for r in res["mc"]:
        for row, key in run.ROWS:
            if (r["key"], row) not in known:
                lim = rows[row]
                r[key] = lim.limit * (2 if lim.kind == "max" else 0.5) + (1 if lim.kind == "max" else -1)
                assert (r["key"], row) in failing(res) - known
                return
    pytest.skip("every figure of the first draw fails already")
