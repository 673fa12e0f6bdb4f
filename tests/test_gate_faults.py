"""The gate fails closed on damaged inputs: each fault planted in a specification or results file
(tests/cases/faults) is one line on stderr naming the file, the row or line and what is wrong,
exit status 2, never a traceback; and a figure that is not a physical measurement never passes."""

import json
import math

import pytest

from conftest import CASES
from obtau import cli, specification

FAULTS = CASES / "faults"
GOOD = specification.SPEC_PATH.read_text()


def _spec(tmp_path, old: str, new: str) -> str:
    assert old in GOOD, old
    p = tmp_path / "obtau.toml"
    p.write_text(GOOD.replace(old, new, 1))
    return str(p)


SPEC_FAULTS = {
    # name: (text replaced, its replacement, what the message must say)
    "limit as text": ("brief = 500.0\nlimit = 500.0", 'brief = 500.0\nlimit = "five hundred"',
                      "limit must be a number, not 'five hundred'"),
    "broken table header": ("[[row]]\nid = \"noise\"", "[[row]\nid = \"noise\"", "not valid TOML"),
    "missing key": ('bench = "op: supply current, enabled"\n', "", "missing key bench"),
    "unknown kind": ('kind = "min"\nbrief = 10.0', 'kind = "least"\nbrief = 10.0', "kind 'least' not in"),
    "limit without its reason": ('brief = 1.0\nlimit = 1.0', 'brief = 1.0\nlimit = 1.5', "without a reason"),
    "text as a number": ('unit = "dB"\nkind = "max"\nbrief = 1.0', 'unit = 3\nkind = "max"\nbrief = 1.0',
                         "unit must be text"),
}


@pytest.mark.parametrize("name", sorted(SPEC_FAULTS))
def test_a_bad_specification_is_one_line_exit_2(tmp_path, capsys, name):
    old, new, said = SPEC_FAULTS[name]
    path = _spec(tmp_path, old, new)
    assert cli.main(["check", "--spec", path, "--results", str(tmp_path / "none")]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and path in err and said in err, err
    assert "Traceback" not in err


RESULT_FAULTS = sorted(p.name for p in FAULTS.glob("results_*.json"))


@pytest.mark.parametrize("name", RESULT_FAULTS)
def test_a_damaged_results_file_is_one_line_exit_2(tmp_path, capsys, name):
    """Each planted results file holds a fault and, in its first figure's "expect" field (or the
    file's name for a file that is not JSON), what the message must say."""
    src = FAULTS / name
    folder = tmp_path / "results"
    folder.mkdir()
    (folder / name).write_text(src.read_text())
    assert cli.main(["check", "--results", str(folder)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and name in err and "Traceback" not in err, err
    expect = EXPECT[name]
    assert expect in err, err


EXPECT = {
    "results_truncated.json": "not JSON (truncated?)",
    "results_no_value.json": "figure 2: needs a row and a value",
    "results_negative_current.json": "is negative",
    "results_nan_noise.json": "not a finite measurement",
    "results_text_value.json": "is not a number",
    "results_no_figures.json": "no list of figures",
}


def test_every_planted_results_file_has_an_expectation():
    assert set(RESULT_FAULTS) == set(EXPECT)


def test_a_negative_current_never_passes_a_max_row(tmp_path):
    """Without the refusal a negative current would sit inside a max row by a large margin."""
    row = specification.rows()["active_current"]
    assert row.kind == "max" and row.passes(-1.0)  # what the refusal guards against
    folder = tmp_path / "r"
    folder.mkdir()
    (folder / "x.json").write_text(json.dumps({"bench": "x", "figures": [
        {"row": "active_current", "value": -1.0, "condition": "tt"}]}))
    assert cli.main(["check", "--results", str(folder)]) == 2
    assert not math.isnan(row.limit)


def test_another_command_on_a_bad_specification_is_one_line(tmp_path, capsys, monkeypatch):
    path = _spec(tmp_path, *SPEC_FAULTS["limit as text"][:2])
    monkeypatch.setattr(specification, "SPEC_PATH", __import__("pathlib").Path(path))
    specification.load.cache_clear()
    try:
        assert cli.main(["ideal", "--form", "short"]) == 2
    finally:
        specification.load.cache_clear()
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "limit must be a number" in err
