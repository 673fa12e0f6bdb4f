"""The one list of figures not met: the ledger tests/cases/known_failures.toml.

Where the block does not meet a row of the specification yet, the (condition, row) pair is in the
ledger with the reason, in the section of the test that measures it:

    [[typical]]     the schematic at the typical condition         tests/test_typical.py
    [[fail]]        the schematic over the CI sign-off subset      tests/test_signoff_ci.py
    [[postlayout]]  the extracted netlist, typical and CI corners  tests/test_postlayout.py

Each entry holds `condition` (text), `rows` (specification row ids) and `reason` (text).  Each of
those tests asserts that the pairs failing where it measures are exactly its section's, so a new
failure, or a row that starts to pass, turns CI red; nothing else in the tests is skipped or
expected to fail.  Each also writes every figure it measured to build/ci/ledger/<section>.json
(record()), which this module reads to print the list with the measured value beside the limit:

    python -m obtau.signoff.ledger [--since EPOCH]        (make ledger; .ci/run ends with it)
    python -m obtau.signoff.ledger release X.Y.Z [--dry-run]   (make release VERSION=X.Y.Z)

A figure not measured in this run (no figures file, one older than --since, or a file without that
pair) is printed as not measured, never guessed.  `release` tags vX.Y.Z and refuses, one line and a
non-zero exit, while the ledger holds any row (or the last test run left no figures for a section,
or measured a failure there).  A damaged ledger or figures file is one line, exit 2.
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import specification
from ..specification import REPO

# section: what it covers (the test that measures it)
SECTIONS = {
    "typical": "the schematic at the typical condition (tests/test_typical.py)",
    "fail": "the schematic over the CI sign-off subset (tests/test_signoff_ci.py)",
    "postlayout": "the extracted netlist at typical and the CI corners (tests/test_postlayout.py)",
}
KEYS = {"condition": str, "rows": list, "reason": str}


class LedgerError(ValueError):
    """A ledger or figures file that cannot be read as one (the message names the file and the entry)."""


@dataclass(frozen=True)
class Entry:
    section: str
    condition: str
    rows: tuple[str, ...]
    reason: str


def path() -> Path:
    """The ledger (OBTAU_LEDGER names another file, e.g. a planted fault from tests/cases)."""
    return Path(os.environ.get("OBTAU_LEDGER", REPO / "tests" / "cases" / "known_failures.toml"))


def figures_dir() -> Path:
    """Where the tests leave their figures: build/ci/ledger under the project's build folder."""
    return Path(os.environ.get("OBTAU_BUILD", REPO / "build")) / "ci" / "ledger"


def load(ledger: Path | None = None, rows: dict | None = None) -> list[Entry]:
    """Every entry of the ledger, checked: known sections and keys, rows the specification has,
    a reason for each entry, no (condition, row) pair twice in a section."""
    p = Path(ledger) if ledger is not None else path()
    rows = rows if rows is not None else specification.rows()
    try:
        data = tomllib.loads(p.read_text())
    except OSError as exc:
        raise LedgerError(f"{p}: cannot read: {exc.strerror or exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise LedgerError(f"{p}: not valid TOML: {exc}") from None
    out: list[Entry] = []
    for section, entries in data.items():
        if section not in SECTIONS:
            raise LedgerError(f"{p}: unknown section [[{section}]] (the sections are {', '.join(SECTIONS)})")
        if not isinstance(entries, list):
            raise LedgerError(f"{p}: {section} must be an array of tables, [[{section}]]")
        seen: set[tuple[str, str]] = set()
        for k, e in enumerate(entries):
            where = f"{p}: [[{section}]] entry {k + 1}"
            if not isinstance(e, dict):
                raise LedgerError(f"{where}: not a table")
            for key, typ in KEYS.items():
                if key not in e:
                    raise LedgerError(f"{where}: missing key {key}")
                if not isinstance(e[key], typ):
                    raise LedgerError(f"{where}: {key} must be {typ.__name__}, not {e[key]!r}")
            extra = sorted(set(e) - set(KEYS))
            if extra:
                raise LedgerError(f"{where}: unknown key {', '.join(extra)} (the keys are {', '.join(KEYS)})")
            where = f"{p}: [[{section}]] {e['condition']!r}"
            if not e["condition"].strip():
                raise LedgerError(f"{p}: [[{section}]] entry {k + 1}: empty condition")
            if not e["rows"]:
                raise LedgerError(f"{where}: no rows (take the entry out when its rows pass)")
            if not e["reason"].strip():
                raise LedgerError(f"{where}: no reason")
            for r in e["rows"]:
                if not isinstance(r, str) or r not in rows:
                    raise LedgerError(f"{where}: row {r!r} is not a row of the specification")
                if (e["condition"], r) in seen:
                    raise LedgerError(f"{where}: row {r!r} is listed twice")
                seen.add((e["condition"], r))
            out.append(Entry(section, e["condition"], tuple(e["rows"]), e["reason"]))
    return out


def pairs(section: str, ledger: Path | None = None) -> set[tuple[str, str]]:
    """The (condition, row) pairs of one section: what its test must measure as failing, exactly."""
    if section not in SECTIONS:
        raise KeyError(section)
    return {(e.condition, r) for e in load(ledger) if e.section == section for r in e.rows}


def failing(figures: list[dict], rows: dict | None = None) -> set[tuple[str, str]]:
    """The (condition, row) pairs whose figure does not meet the limit in force."""
    rows = rows if rows is not None else specification.rows()
    return {(f["condition"], f["row"]) for f in figures if not rows[f["row"]].passes(f["value"])}


def compare(want: set, got: set) -> list[str]:
    """What differs between a section of the ledger (want) and the failures measured (got): empty
    when they agree."""
    out = []
    if got - want:
        out.append(f"new failures, not in the ledger: {sorted(got - want)}")
    if want - got:
        out.append(f"rows that now pass: take them out of the ledger: {sorted(want - got)}")
    return out


def from_signoff(figs: list[dict]) -> list[dict]:
    """Figures as run.figures_for_check gives them (condition key, row, value) in the ledger's form;
    a simulation that broke is marked so, not given its placeholder value."""
    return [{"condition": f["key"], "row": f["row"], "value": f["value"],
             **({"simulation_failed": True} if "(simulation failed)" in f["condition"] else {})} for f in figs]


def from_results(figs: list[dict]) -> list[dict]:
    """Figures as check.gather reads them from build/results in the ledger's form."""
    return [{"condition": f["condition"], "row": f["row"], "value": f["value"]} for f in figs]


def record(section: str, figures: list[dict], folder: Path | None = None) -> Path:
    """Write every figure a test measured for a section: build/ci/ledger/<section>.json."""
    if section not in SECTIONS:
        raise KeyError(section)
    folder = Path(folder) if folder is not None else figures_dir()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{section}.json"
    now = time.time()
    tmp = out.with_suffix(".tmp")
    tmp.write_text(json.dumps({"section": section, "epoch": now,
                               "written": time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime(now)),
                               "figures": [{"condition": str(f["condition"]), "row": str(f["row"]),
                                            "value": float(f["value"]),
                                            **({"simulation_failed": True} if f.get("simulation_failed") else {})}
                                           for f in figures]}, indent=1))
    tmp.replace(out)
    return out


def read_figures(section: str, folder: Path | None = None, since: float | None = None,
                 rows: dict | None = None) -> tuple[dict | None, str]:
    """The figures a section's test left, keyed (condition, row), and when they were written; None
    (and why) when there are none from this run."""
    rows = rows if rows is not None else specification.rows()
    p = (Path(folder) if folder is not None else figures_dir()) / f"{section}.json"
    if not p.exists():
        return None, "no figures file (its test has not run)"
    try:
        data = json.loads(p.read_text())
    except json.JSONDecodeError as exc:
        raise LedgerError(f"{p}: not JSON (truncated?): {exc.msg} at line {exc.lineno}") from None
    if not isinstance(data, dict) or data.get("section") != section or not isinstance(data.get("figures"), list) \
            or not isinstance(data.get("epoch"), (int, float)):
        raise LedgerError(f"{p}: not a figures file of section {section} (needs section, epoch, figures)")
    if since is not None and data["epoch"] < since:
        return None, f"figures file of an earlier run ({data.get('written', '?')})"
    out = {}
    for k, f in enumerate(data["figures"]):
        if not isinstance(f, dict) or not all(x in f for x in ("condition", "row", "value")):
            raise LedgerError(f"{p}: figure {k + 1}: needs a condition, a row and a value")
        v = f["value"]
        if f["row"] not in rows:
            raise LedgerError(f"{p}: figure {k + 1}: row {f['row']!r} is not a row of the specification")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise LedgerError(f"{p}: figure {k + 1} ({f['row']}, {f['condition']}): value {v!r} is not a measurement")
        out[(f["condition"], f["row"])] = f
    return out, data.get("written", "?")


def _limit(row: specification.Row) -> str:
    sym = {"max": "<=", "min": ">=", "nominal": "="}[row.kind]
    lim = f"{sym} {row.limit:g}" + (f" +/- {row.tol:g}" if row.kind == "nominal" else "")
    return f"limit {lim} {row.unit}" + (f" (brief {row.brief:g})" if row.revised else "")


def _value(f: dict | None, row: specification.Row) -> tuple[str, str]:
    if f is None:
        return "-", "not measured in this run"
    if f.get("simulation_failed"):
        return "simulation failed", "fails"
    return f"measured {f['value']:.4g} {row.unit}", "fails" if not row.passes(f["value"]) else \
        "PASSES NOW: take it out of the ledger"


def report(ledger: Path | None = None, folder: Path | None = None, since: float | None = None) -> str:
    """The one list: each (condition, row) of the ledger, the measured value, the limit and the
    reason; then, per section, failures measured in this run that the ledger does not hold."""
    lp = Path(ledger) if ledger is not None else path()
    rows = specification.rows()
    entries = load(lp, rows)
    lines = [f"== Figures not met: the ledger {lp.relative_to(REPO) if lp.is_relative_to(REPO) else lp}, "
             f"{sum(len(e.rows) for e in entries)} (condition, row) pairs"]
    passing_now, new_total, unmeasured = 0, 0, 0
    for section, what in SECTIONS.items():
        mine = [e for e in entries if e.section == section]
        figs, when = read_figures(section, folder, since, rows)
        src = f"figures of {when}" if figs is not None else f"not measured in this run: {when}"
        count = sum(len(e.rows) for e in mine)
        lines.append(f"-- [[{section}]] {what}: {count} pair{'' if count == 1 else 's'}; {src}")
        for e in mine:
            for r in e.rows:
                f = None if figs is None else figs.get((e.condition, r))
                value, status = _value(f, rows[r])
                passing_now += status.startswith("PASSES")
                unmeasured += f is None
                lines.append(f"  {e.condition:26s} {r:15s} {value:28s} {_limit(rows[r]):34s} {status}")
            reason = " ".join(e.reason.split())
            lines += textwrap.wrap(reason, 100, initial_indent="      reason: ", subsequent_indent="      ")
        if figs is not None:
            listed = {(e.condition, r) for e in mine for r in e.rows}
            new = sorted(pair for pair, f in figs.items() if pair not in listed and
                         (f.get("simulation_failed") or not rows[pair[1]].passes(f["value"])))
            new_total += len(new)
            for c, r in new:
                value, _ = _value(figs[(c, r)], rows[r])
                lines.append(f"  {c:26s} {r:15s} {value:28s} {_limit(rows[r]):34s} NEW FAILURE, not in the ledger")
    n = sum(len(e.rows) for e in entries)
    lines.append("== " + (f"{n} figures not met: no release is cut while the ledger holds a row" if n else
                          "the ledger is empty: no figure is listed as not met"))
    if passing_now or new_total or unmeasured:
        lines.append(f"== this run against the ledger: {new_total} new failures, {passing_now} listed pairs pass now, "
                     f"{unmeasured} listed pairs not measured")
    return "\n".join(lines)


def release(version: str, ledger: Path | None = None, repo: Path = REPO, dry_run: bool = False,
            figures: Path | None = None) -> tuple[int, str]:
    """Tag v<version> at HEAD of `repo`, or refuse: (exit status, the one line to print).  Refused
    while the ledger holds a row, and unless the last test run left figures for every section with
    none failing (an emptied ledger is not a measured one)."""
    if not re.fullmatch(r"\d+\.\d+\.\d+", version or ""):
        return 1, f"release refused: VERSION must be x.y.z (make release VERSION=1.0.0), got {version!r}"
    lp = Path(ledger) if ledger is not None else path()
    try:
        entries = load(lp)
    except (LedgerError, specification.SpecError) as exc:
        return 2, f"release refused: the ledger cannot be read: {exc}"
    n = sum(len(e.rows) for e in entries)
    if n:
        per = ", ".join(f"{s} {sum(len(e.rows) for e in entries if e.section == s)}" for s in SECTIONS
                        if any(e.section == s for e in entries))
        return 1, (f"release refused: the ledger {lp} holds {n} (condition, row) pairs not met ({per}); "
                   f"`make ledger` lists them")
    for section in SECTIONS:
        try:
            figs, when = read_figures(section, figures)
        except LedgerError as exc:
            return 2, f"release refused: {exc}"
        if not figs:
            return 1, (f"release refused: no figures of [[{section}]] from a test run "
                       f"({when if figs is None else 'the file holds none'}); run .ci/run first")
        bad = sorted(k for k, f in figs.items()
                     if f.get("simulation_failed") or not specification.rows()[k[1]].passes(f["value"]))
        if bad:
            return 1, f"release refused: the last test run measured [[{section}]] failures {bad} ({when})"
    tag = f"v{version}"

    def git(*args: str) -> subprocess.CompletedProcess:
        return subprocess.run(["git", "-C", str(repo), *args], capture_output=True, text=True)

    head = git("rev-parse", "--verify", "HEAD")
    if head.returncode:
        return 1, f"release refused: {repo} is not a git repository with a commit"
    if git("rev-parse", "--verify", "--quiet", f"refs/tags/{tag}").returncode == 0:
        return 1, f"release refused: tag {tag} exists already"
    sha = head.stdout.strip()[:12]
    if dry_run:
        return 0, f"release {tag}: the ledger is empty; would tag {sha} (dry run, no tag made)"
    t = git("tag", "-a", tag, "-m", f"obtau {version}: every figure of the specification met (empty ledger)")
    if t.returncode:
        return 1, f"release refused: git tag failed: {' '.join(t.stderr.split())}"
    return 0, f"release {tag}: tagged {sha}"


def main(argv: list[str] | None = None) -> int:
    import argparse

    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["release"]:
        p = argparse.ArgumentParser(prog="obtau.signoff.ledger release",
                                    description="tag vX.Y.Z; refused while the ledger holds any row")
        p.add_argument("version", nargs="?", default="")
        p.add_argument("--ledger", type=Path, default=None)
        p.add_argument("--repo", type=Path, default=REPO)
        p.add_argument("--figures", type=Path, default=None, help="the tests' figures (default build/ci/ledger)")
        p.add_argument("--dry-run", action="store_true", help="check and say what would be tagged; tag nothing")
        a = p.parse_args(argv[1:])
        rc, line = release(a.version, a.ledger, a.repo, a.dry_run, a.figures)
        (sys.stdout if rc == 0 else sys.stderr).write(line + "\n")
        return rc
    p = argparse.ArgumentParser(prog="obtau.signoff.ledger", description="print the one list of figures not met")
    p.add_argument("--ledger", type=Path, default=None)
    p.add_argument("--figures", type=Path, default=None, help="the tests' figures (default build/ci/ledger)")
    p.add_argument("--since", type=float, default=None,
                   help="seconds since the epoch: figures written before are not of this run")
    a = p.parse_args(argv)
    try:
        print(report(a.ledger, a.figures, a.since))
    except (LedgerError, specification.SpecError) as exc:
        sys.stderr.write(f"ledger: error: {exc}\n")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
