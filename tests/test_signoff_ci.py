"""The CI subset of the sign-off: every bench's short form at the specification's extreme CI
corners and over its first Monte Carlo seeds, trimmed as the production test trims, held
against the specification.

The block does not yet meet every row at every condition (milestone 2 open): the set of
(condition, row) pairs that fail must be exactly the ledger's [[fail]] section in
tests/cases/known_failures.toml.  The figures are left in build/ci/ledger/fail.json for the
printed list (python -m obtau.signoff.ledger).
"""

import pytest

from obtau import specification
from obtau.signoff import check, corners, ledger, run


@pytest.fixture(scope="module")
def ci(typical_build, ci_signoff):
    res = ci_signoff
    # the check over this module's results only (the typical run and the CI subset)
    figs = [f for f in check.gather(typical_build["build"] / check.SCHEMATIC)
            if f["bench"] == "ac_tt_schematic" or f["bench"].startswith("ci_")]
    verdicts, unknown = check.judge(figs, specification.rows())
    ledger.record("fail", ledger.from_signoff(run.figures_for_check(res["matrix"] + res["mc"])))
    return {"res": res, "verdicts": verdicts, "unknown": unknown}


def known_failures() -> set[tuple[str, str]]:
    return ledger.pairs("fail")


def failing(res: dict) -> set[tuple[str, str]]:
    return ledger.failing(ledger.from_signoff(run.figures_for_check(res["matrix"] + res["mc"])))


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
    diff = ledger.compare(known_failures(), failing(ci["res"]))
    assert not diff, "; ".join(diff)


def test_the_check_fails_where_the_ledger_says(ci):
    """obtau check, over the typical and CI results, names every failing row of the ledger's
    typical and CI sections."""
    assert not ci["unknown"]
    failed_rows = {v.row.id for v in ci["verdicts"] if v.measured and not v.ok}
    assert failed_rows == {r for _, r in known_failures() | ledger.pairs("typical")}


def test_a_planted_figure_beyond_its_limit_is_caught(ci):
    """A figure pushed past its limit at a condition where it passes must show up as a new failure."""
    rows = specification.rows()
    res = {p: [dict(r) for r in ci["res"][p]] for p in ("matrix", "mc")}
    known = known_failures()
    # the first passing figure outside the ledger, draws first, then the corners, in the order of run.ROWS
    free = [(p, i, row, key) for p in ("mc", "matrix") for i, r in enumerate(res[p]) for row, key in run.ROWS
            if r.get(key) is not None and rows[row].passes(r[key]) and (r["key"], row) not in known]
    assert free, "every figure of the CI subset fails: there is no passing figure to plant a fault in"
    p, i, row, key = free[0]
    r, lim = res[p][i], rows[row]
    before = failing(res)
    r[key] = lim.limit * (2 if lim.kind == "max" else 0.5) + (1 if lim.kind == "max" else -1)
    assert failing(res) - before == {(r["key"], row)}
    assert ledger.compare(known, failing(res)) != []
