"""The specification file: every row of the brief, revisions only with a reason."""

import tomllib

import pytest

from conftest import CASES
from obtau import specification


def test_every_brief_row_is_there_with_the_brief_figure(spec):
    brief = tomllib.loads((CASES / "brief.toml").read_text())
    rows = spec["rows"]
    assert set(rows) == set(brief)
    for rid, b in brief.items():
        r = rows[rid]
        assert r.brief == b["brief"] and r.kind == b["kind"] and r.unit == b["unit"], rid
        assert r.bench.strip() and r.conditions.strip(), rid


def test_revised_limits_carry_a_reason(spec):
    for r in spec["rows"].values():
        if r.revised:
            assert len(r.reason) > 40, r.id


def test_a_revision_without_reason_is_refused(tmp_path):
    text = (specification.SPEC_PATH).read_text().replace('brief = 500.0\nlimit = 500.0', 'brief = 500.0\nlimit = 600.0')
    assert "limit = 600.0" in text
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(specification.SpecError):
        specification.load(str(p))


def test_conditions_and_seeds(spec):
    c = spec["conditions"]
    assert c["vdd_min"] < c["vdd_nom"] < c["vdd_max"] and c["temp_min"] < c["temp_nom"] < c["temp_max"]
    assert set(c["fet_corners"]) == {"tt", "ss", "ff", "sf", "fs"}
    assert spec["montecarlo"]["runs"] == 30


def test_pass_and_margin_follow_the_kind(spec):
    rows = spec["rows"]
    mx, mn = rows["ripple"], rows["psrr"]
    assert mx.passes(mx.limit) and not mx.passes(mx.limit * 1.01 + 1e-9)
    assert mn.passes(mn.limit) and not mn.passes(mn.limit - 0.01)
    assert mx.margin(mx.limit - 0.1) == pytest.approx(0.1)
