"""The specification check: passes good figures, fails a figure outside its limit or a stray row."""

import json

import pytest

from obtau.signoff import check


def _write(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "planted.json").write_text(json.dumps({"bench": "planted", "figures": figures}))


def _inside(row, frac=0.1):
    """A value inside the limit by frac of its magnitude, derived from the spec, not typed."""
    step = abs(row.limit) * frac or frac
    return {"max": row.limit - step, "min": row.limit + step, "nominal": row.limit}[row.kind]


def _outside(row, frac=0.1):
    step = abs(row.limit) * frac or frac
    return {"max": row.limit + step, "min": row.limit - step, "nominal": row.limit + step + row.tol}[row.kind]


def test_all_inside_passes(tmp_path, spec):
    figs = [{"row": r.id, "value": _inside(r), "condition": "tt", "typical": True} for r in spec["rows"].values()]
    _write(tmp_path, figs)
    assert check.main(["--results", str(tmp_path), "--json", str(tmp_path / "v.json")]) == 0
    v = json.loads((tmp_path / "v.json").read_text())
    assert {x["result"] for x in v} == {"pass"}


@pytest.mark.parametrize("bad", ["ripple", "noise", "delay_swing", "psrr", "area"])
def test_one_outside_fails(tmp_path, spec, bad, capsys):
    rows = spec["rows"]
    figs = [{"row": r.id, "value": _inside(r), "condition": "tt", "typical": True} for r in rows.values()]
    figs.append({"row": bad, "value": _outside(rows[bad]), "condition": "ss/-40C/1.14V"})
    _write(tmp_path, figs)
    assert check.main(["--results", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "FAIL" in out and "ss/-40C/1.14V" in out


def test_brief_and_limit_in_force_both_printed(tmp_path, spec, capsys):
    _write(tmp_path, [])
    check.main(["--results", str(tmp_path)])
    out = capsys.readouterr().out
    for r in spec["rows"].values():
        line = next(l for l in out.splitlines() if l.startswith(r.id + " "))
        assert f"{r.brief:g}" in line and f"{r.limit:g}" in line


def test_unknown_row_fails(tmp_path):
    _write(tmp_path, [{"row": "not_a_row", "value": 1.0, "condition": "tt"}])
    assert check.main(["--results", str(tmp_path)]) == 1


def test_nothing_measured_fails_closed(tmp_path, capsys):
    """A block that was never simulated does not pass: every unmeasured row fails the gate; the
    partial table (make report) names the unmeasured rows plainly."""
    assert check.main(["--results", str(tmp_path / "none")]) == 1
    out = capsys.readouterr().out
    assert "NOT MEASURED (12 of 12 rows" in out and "FAILED" in out
    assert check.main(["--results", str(tmp_path / "none"), "--partial"]) == 0
    assert "NOT MEASURED" in capsys.readouterr().out


def test_one_unmeasured_row_fails(tmp_path, spec, capsys):
    figs = [{"row": r.id, "value": _inside(r), "condition": "tt", "typical": True} for r in spec["rows"].values()
            if r.id != "noise"]
    _write(tmp_path, figs)
    assert check.main(["--results", str(tmp_path)]) == 1
    assert "NOT MEASURED (1 of 12 rows have no figure): noise" in capsys.readouterr().out
