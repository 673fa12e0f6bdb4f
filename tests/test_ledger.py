"""The one list of figures not met (obtau.signoff.ledger): the ledger in force reads, the exact-set
comparison the measuring tests use catches an extra row and a new failure, the printed list gives
each pair's measured value, limit and reason and never a figure this run did not measure, a damaged
ledger or figures file is one line with exit 2, the release gate refuses a ledger that holds a row,
and .ci/run prints the list and keeps make test's exit status.  Each check is run on a planted
fault from tests/cases (ledger_*.toml)."""

import json
import os
import shutil
import subprocess
import time
import tomllib

import pytest

from conftest import CASES, REPO
from obtau import specification
from obtau.signoff import ledger

TYP = "tt/nom/nom/1.2V/27C"
FIGS = tomllib.loads((CASES / "ledger_figures.toml").read_text())


def _figures(folder, drop=(), add=()):
    """The hand-written figures case, recorded as the tests record theirs (less `drop`, plus `add`)."""
    for section, data in FIGS.items():
        figs = [f for f in data["figures"] if (section, f["condition"], f["row"]) not in drop]
        figs += [f for s, f in add if s == section]
        ledger.record(section, figs, folder)
    return folder


def _passing_figures(folder):
    """Only the figures of the case that meet their limits, every section: what a release needs."""
    rows = specification.rows()
    for section, data in FIGS.items():
        ledger.record(section, [f for f in data["figures"] if not f.get("simulation_failed")
                                and rows[f["row"]].passes(f["value"])], folder)
    return folder


def _typical_figures():
    return [f for f in FIGS["typical"]["figures"]]


# ---- the ledger in force ----

def test_the_ledger_in_force_reads():
    """Its schema is checked by load(): known sections and keys, rows of the specification, a reason."""
    entries = ledger.load()
    assert {e.section for e in entries} <= set(ledger.SECTIONS)
    assert all(e.reason.strip() and e.rows for e in entries)


def test_the_typical_condition_is_the_corner_name():
    from obtau.signoff import corners

    assert corners.typical().name == TYP


# ---- the exact-set comparison ----

def test_a_ledger_that_matches_the_failures_agrees():
    got = ledger.failing(_typical_figures())
    assert got == {(TYP, "noise")}
    assert ledger.compare(ledger.pairs("typical", CASES / "ledger_one_row.toml"), got) == []


def test_a_ledger_with_an_extra_row_is_caught():
    diff = ledger.compare(ledger.pairs("typical", CASES / "ledger_extra_row.toml"), ledger.failing(_typical_figures()))
    assert len(diff) == 1 and "now pass" in diff[0] and "ripple" in diff[0]


def test_a_new_failure_is_caught():
    figs = _typical_figures() + [{"condition": TYP, "row": "hd3", "value": -30.0}]
    diff = ledger.compare(ledger.pairs("typical", CASES / "ledger_one_row.toml"), ledger.failing(figs))
    assert len(diff) == 1 and "new failures" in diff[0] and "hd3" in diff[0]


def test_an_empty_ledger_does_not_hold_against_a_failing_figure():
    diff = ledger.compare(ledger.pairs("typical", CASES / "ledger_empty.toml"), ledger.failing(_typical_figures()))
    assert diff and "noise" in diff[0]


# ---- the printed list ----

def _line(out: str, cond: str, row: str, section: str | None = None) -> str:
    """The printed line of one (condition, row), in its section when given."""
    if section is not None:
        out = out[out.index(f"-- [[{section}]]"):]
        out = out[:out.index("\n--")] if "\n--" in out else out
    (line,) = [l for l in out.splitlines() if l.split()[:len(cond.split()) + 1] == cond.split() + [row]]
    return line


def test_the_list_gives_value_limit_and_reason(tmp_path):
    out = ledger.report(CASES / "ledger_one_row.toml", _figures(tmp_path))
    line = _line(out, TYP, "noise")
    lim = specification.rows()["noise"]
    assert "measured 387 uVrms" in line and f"<= {lim.limit:g}" in line and "fails" in line
    assert "reason: Planted: noise above the limit in force at typical." in out
    assert "1 (condition, row) pairs" in out and "no release" in out
    assert "this run against the ledger" in out  # the CI subset's figures fail outside this ledger


def test_a_figure_missing_from_the_results_is_not_measured_not_invented(tmp_path):
    """Planted fault: the typical noise figure is missing from what the test left."""
    out = ledger.report(CASES / "ledger_one_row.toml", _figures(tmp_path, drop={("typical", TYP, "noise")}))
    line = _line(out, TYP, "noise")
    assert "not measured in this run" in line and "387" not in line and "measured 3" not in line
    assert "0 listed pairs pass now, 1 listed pairs not measured" in out


def test_figures_of_an_earlier_run_are_not_this_runs(tmp_path):
    folder = _figures(tmp_path)
    out = ledger.report(CASES / "ledger_one_row.toml", folder, since=time.time() + 60)
    assert "figures file of an earlier run" in out
    assert "not measured in this run" in _line(out, TYP, "noise") and "387" not in out
    # and a section whose test did not run at all
    (folder / "typical.json").unlink()
    out = ledger.report(CASES / "ledger_one_row.toml", folder)
    assert "no figures file" in out and "not measured in this run" in _line(out, TYP, "noise")


def test_a_failure_outside_the_ledger_is_printed_as_new(tmp_path):
    """Planted: the CI subset's figures fail at the cold corner (ripple) and seed 1001 broke, and the
    one-row ledger lists neither; a passing figure outside the ledger is not listed."""
    out = ledger.report(CASES / "ledger_one_row.toml", _figures(tmp_path))
    assert "NEW FAILURE" in _line(out, "fs/high/high/1.26V/-40C", "ripple")
    assert "simulation failed" in _line(out, "mc seed 1001", "hd3") and "1e+09" not in out
    assert not [l for l in out.splitlines() if "active_current" in l]
    assert "2 new failures" in out


def test_a_row_that_passes_is_flagged(tmp_path):
    out = ledger.report(CASES / "ledger_extra_row.toml", _figures(tmp_path))
    assert "PASSES NOW" in _line(out, TYP, "ripple") and "PASSES NOW" not in _line(out, TYP, "noise")
    assert "1 listed pairs pass now" in out


def test_the_printer_runs_as_a_module_on_the_ledger_in_force(tmp_path):
    env = {**os.environ, "OBTAU_BUILD": str(tmp_path / "build")}
    env.pop("OBTAU_LEDGER", None)
    p = subprocess.run([str(REPO / ".venv" / "bin" / "python"), "-m", "obtau.signoff.ledger"], env=env,
                       capture_output=True, text=True, cwd=REPO)
    assert p.returncode == 0, p.stderr
    n = sum(len(e.rows) for e in ledger.load())
    assert f"{n} (condition, row) pairs" in p.stdout
    for e in ledger.load():
        for r in e.rows:
            assert "not measured in this run" in _line(p.stdout, e.condition, r, e.section)


# ---- damaged ledgers and figures files: one line, exit 2 ----

LEDGER_FAULTS = sorted(p.name for p in CASES.glob("ledger_fault_*.toml"))


@pytest.mark.parametrize("name", LEDGER_FAULTS)
def test_a_damaged_ledger_is_one_line_exit_2(tmp_path, capsys, name):
    path = CASES / name
    expect = path.read_text().splitlines()[0].removeprefix("# expect: ")
    with pytest.raises(ledger.LedgerError) as exc:
        ledger.load(path)
    assert expect in str(exc.value) and name in str(exc.value)
    assert ledger.main(["--ledger", str(path), "--figures", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and expect in err and "Traceback" not in err, err
    rc, line = ledger.release("1.0.0", path, repo=tmp_path)
    assert rc == 2 and line.startswith("release refused") and expect in line


def test_the_fault_cases_are_there():
    assert len(LEDGER_FAULTS) >= 6


FIGURE_FAULTS = {
    "not JSON": ('{"section": "typical", "epoch": 1, "figures": [', "not JSON"),
    "no value": (json.dumps({"section": "typical", "epoch": 1, "figures": [{"condition": TYP, "row": "noise"}]}),
                 "needs a condition, a row and a value"),
    "NaN": ('{"section": "typical", "epoch": 1, "figures": [{"condition": "%s", "row": "noise", "value": NaN}]}' % TYP,
            "is not a measurement"),
    "unknown row": (json.dumps({"section": "typical", "epoch": 1, "figures": [{"condition": TYP, "row": "x", "value": 1}]}),
                    "not a row of the specification"),
    "other section": (json.dumps({"section": "fail", "epoch": 1, "figures": []}), "not a figures file of section typical"),
}


@pytest.mark.parametrize("name", sorted(FIGURE_FAULTS))
def test_a_damaged_figures_file_is_one_line_exit_2(tmp_path, capsys, name):
    text, expect = FIGURE_FAULTS[name]
    (tmp_path / "typical.json").write_text(text)
    assert ledger.main(["--ledger", str(CASES / "ledger_one_row.toml"), "--figures", str(tmp_path)]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and expect in err and "typical.json" in err, err


# ---- the release gate ----

def _repo(tmp_path):
    """A throwaway git repository with one commit: the gate tags there, never in the project."""
    r = tmp_path / "repo"
    r.mkdir()
    g = ["git", "-C", str(r)]
    subprocess.run(g + ["init", "-q"], check=True)
    subprocess.run(g + ["config", "user.name", "obtau test"], check=True)
    subprocess.run(g + ["config", "user.email", "test@obtau.invalid"], check=True)
    (r / "f").write_text("x\n")
    subprocess.run(g + ["add", "f"], check=True)
    subprocess.run(g + ["commit", "-q", "-m", "one"], check=True)
    return r


def _tags(r):
    return subprocess.run(["git", "-C", str(r), "tag", "-l"], capture_output=True, text=True, check=True).stdout.split()


def test_the_gate_refuses_a_ledger_with_a_row(tmp_path):
    r = _repo(tmp_path)
    rc, line = ledger.release("1.2.3", CASES / "ledger_one_row.toml", repo=r)
    assert rc == 1 and "\n" not in line and line.startswith("release refused") and "holds 1 (condition, row)" in line
    assert _tags(r) == []


def test_the_gate_accepts_an_empty_ledger_and_tags(tmp_path):
    r = _repo(tmp_path)
    figs = _passing_figures(tmp_path / "figures")
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, dry_run=True, figures=figs)
    assert rc == 0 and "dry run" in line and _tags(r) == []
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, figures=figs)
    assert rc == 0 and "tagged" in line, line
    assert _tags(r) == ["v1.2.3"]
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, figures=figs)
    assert rc == 1 and "exists already" in line


def test_the_gate_refuses_an_empty_ledger_that_was_not_measured(tmp_path):
    """Planted: the ledger emptied by hand, and no test run left figures (or one section's is gone)."""
    r = _repo(tmp_path)
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, figures=tmp_path / "none")
    assert rc == 1 and "no figures of [[typical]]" in line and "\n" not in line
    figs = _passing_figures(tmp_path / "figures")
    (figs / "postlayout.json").unlink()
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, figures=figs)
    assert rc == 1 and "no figures of [[postlayout]]" in line
    assert _tags(r) == []


def test_the_gate_refuses_an_empty_ledger_against_measured_failures(tmp_path):
    """Planted: the ledger emptied by hand while the last run measured the typical noise failing."""
    r = _repo(tmp_path)
    rc, line = ledger.release("1.2.3", CASES / "ledger_empty.toml", repo=r, figures=_figures(tmp_path / "f"))
    assert rc == 1 and "failures" in line and "'noise'" in line and "\n" not in line
    assert _tags(r) == []


@pytest.mark.parametrize("version", ["", "1.2", "v1.2.3", "1.2.3-rc1"])
def test_the_gate_refuses_a_version_that_is_not_x_y_z(tmp_path, version):
    rc, line = ledger.release(version, CASES / "ledger_empty.toml", repo=tmp_path)
    assert rc == 1 and "VERSION must be x.y.z" in line


def _make_release(*args, ledger_case, build=None):
    env = {**os.environ, "OBTAU_LEDGER": str(CASES / ledger_case)}
    if build is not None:
        env["OBTAU_BUILD"] = str(build)
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    return subprocess.run(["make", "-s", "--no-print-directory", "-C", str(REPO), "release", *args], env=env,
                          capture_output=True, text=True)


def test_make_release_refuses_while_the_ledger_holds_a_row():
    p = _make_release("VERSION=9.9.9", ledger_case="ledger_one_row.toml")
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if l.startswith("release refused")]
    assert len(lines) == 1 and "holds 1" in lines[0], p.stderr
    assert "v9.9.9" not in _tags(REPO)


def test_make_release_dry_run_accepts_an_empty_ledger(tmp_path):
    _passing_figures(tmp_path / "ci" / "ledger")
    p = _make_release("VERSION=9.9.9", "DRY_RUN=1", ledger_case="ledger_empty.toml", build=tmp_path)
    assert p.returncode == 0 and "would tag" in p.stdout and "dry run" in p.stdout, p.stdout + p.stderr
    assert "v9.9.9" not in _tags(REPO)


# ---- .ci/run: the list at the end, make test's exit status kept ----

@pytest.mark.parametrize("status", [0, 2])
def test_ci_run_prints_the_list_and_keeps_make_tests_status(tmp_path, status):
    """.ci/run in a copy whose `make` is a stand-in exiting with `status`: the list is printed either
    way and the script exits with make's status (planted fault: a failing make test)."""
    root = tmp_path / "clone"
    (root / ".ci").mkdir(parents=True)
    shutil.copy(REPO / ".ci" / "run", root / ".ci" / "run")
    (root / ".venv").symlink_to(REPO / ".venv")
    bin_ = tmp_path / "bin"
    bin_.mkdir()
    (bin_ / "make").write_text(f"#!/bin/sh\necho \"stand-in make $*\"\nexit {status}\n")
    (bin_ / "make").chmod(0o755)
    env = {**os.environ, "PATH": f"{bin_}:{os.environ['PATH']}", "OBTAU_BUILD": str(tmp_path / "build")}
    env.pop("OBTAU_LEDGER", None)
    p = subprocess.run(["bash", str(root / ".ci" / "run")], env=env, capture_output=True, text=True)
    assert p.returncode == status, p.stdout + p.stderr
    assert "stand-in make test" in p.stdout
    assert "== Figures not met" in p.stdout and "reason:" in p.stdout, p.stdout + p.stderr
    assert p.stdout.index("stand-in make test") < p.stdout.index("== Figures not met")
