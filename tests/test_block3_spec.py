"""Block 3's specification file and hand analysis (issue 15, part 4): loaded and held by block 1's check."""

import json
import tomllib
from functools import lru_cache

import pytest

from conftest import CASES
from obtau import specification
from obtau.benches import ladder as bench
from obtau.signoff import check
from obtau.synthesis import ladder_hand

SPEC3 = str(bench.SPEC)
ROWS = {"supply", "active_current", "band_edge", "delay_ripple", "flatness", "noise", "hd3", "psrr", "enable_time",
        "off_current", "area"}


@lru_cache(maxsize=None)
def figures():
    pr = tomllib.loads((CASES / "block3" / "pair.toml").read_text())
    return ladder_hand.figures(pr)


def _write(folder, figures_):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "planted.json").write_text(json.dumps({"bench": "planted", "figures": figures_}))


def _value(row, inside=True, frac=0.1):
    step = abs(row.limit) * frac or frac
    if row.kind == "nominal":
        return row.limit if inside else row.limit + step + row.tol
    return {("max", True): row.limit - step, ("min", True): row.limit + step,
            ("max", False): row.limit + step, ("min", False): row.limit - step}[(row.kind, inside)]


def test_the_loader_reads_it_with_every_row():
    spec = specification.load(SPEC3)
    rows = spec["rows"]
    assert set(rows) == ROWS
    for r in rows.values():
        assert r.reason.strip() and r.bench.strip() and r.conditions.strip(), r.id
        if r.revised:
            assert len(r.reason) > 100, r.id
    t = spec["target"]
    assert (t["order"], t["numerator"]) == (6, 4) and 0 < t["ripple"] < 1
    # block 1's specification is untouched: still the default, still its own rows
    assert specification.SPEC_PATH.name == "obtau.toml" and "delay_ripple" not in specification.rows()


def test_the_check_holds_it(tmp_path, capsys):
    rows = specification.rows(SPEC3)
    good = [{"row": r.id, "value": _value(r), "condition": "tt", "typical": True} for r in rows.values()]
    _write(tmp_path / "good", good)
    assert check.main(["--spec", SPEC3, "--results", str(tmp_path / "good")]) == 0
    for bad in ("delay_ripple", "flatness", "noise"):
        _write(tmp_path / bad, good + [{"row": bad, "value": _value(rows[bad], False), "condition": "ss/-40C/1.14V"}])
        assert check.main(["--spec", SPEC3, "--results", str(tmp_path / bad)]) == 1
        assert f"FAIL: {bad}" in capsys.readouterr().out
    # fails closed with nothing measured; names every row in the partial table
    assert check.main(["--spec", SPEC3, "--results", str(tmp_path / "none")]) == 1
    assert f"NOT MEASURED ({len(ROWS)} of {len(ROWS)} rows" in capsys.readouterr().out
    assert check.main(["--spec", SPEC3, "--results", str(tmp_path / "none"), "--partial"]) == 0
    # block 1's rows are not block 3's: a block-1 figure is an unknown row here
    _write(tmp_path / "b1", good + [{"row": "linearity", "value": 1.0, "condition": "tt"}])
    assert check.main(["--spec", SPEC3, "--results", str(tmp_path / "b1")]) == 1


def test_a_damaged_block3_spec_is_refused(tmp_path):
    text = open(SPEC3).read().replace('limit = 390.0\nreason = "Hand', 'limit = 390.0\nreason = "" #')
    assert 'reason = "" #' in text
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(specification.SpecError):
        specification.load(str(p))


def test_limits_agree_with_the_hand_analysis():
    fig = figures()
    rows = specification.rows(SPEC3)
    assert ladder_hand.consistency(fig, rows) == []
    assert fig["current"]["active_a"] * 1e6 <= rows["active_current"].limit
    assert fig["noise_lp"]["total_v"] < fig["noise_ap"]["total_v"]  # the client's output is the quieter one


def test_a_limit_tighter_than_the_ideal_is_named(tmp_path):
    text = open(SPEC3).read()
    for old, new, row in (('brief = 3.0\nlimit = 3.0', 'brief = 3.0\nlimit = 1.5', "delay_ripple"),
                          ('brief = 1.0\nlimit = 1.0\nreason = "Block 1\'s brief\'s magnitude',
                           'brief = 1.0\nlimit = 0.5\nreason = "Block 1\'s brief\'s magnitude', "flatness"),
                          ("limit = 390.0", "limit = 370.0", "noise")):
        assert old in text, row
        p = tmp_path / f"{row}.toml"
        p.write_text(text.replace(old, new))
        bad = ladder_hand.consistency(figures(), specification.rows(str(p)))
        assert len(bad) == 1 and bad[0].startswith(row)


def test_hand_analysis_renders():
    md = ladder_hand.render(fig=figures())
    for head in ("## 1. The ripple", "## 2. Element values", "## 3. Node swings", "## 4. Noise", "## 5. Current",
                 "## 7. Area", "## 9. Limits in force"):
        assert head in md
    assert "The client uses the lowpass output with zeros" in md
