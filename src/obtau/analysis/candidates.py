"""The transconductor-scheme decision (hand analysis section 15): each candidate's stress-set figures.

`obtau signoff --stress`, run once per candidate (OBTAU_CANDIDATE=<name>, OBTAU_BUILD=<its folder>),
leaves <build>/stress/matrix.json and mc.json.  `collect` reads them into docs/candidates.json, the
committed record of the measurement the decision rests on (a design step's result: the hand analysis
renders its table from that file, it does not re-run the candidates).

    python -m obtau.analysis.candidates NAME=BUILD [NAME=BUILD ...]
"""

from __future__ import annotations

import json
import sys
from pathlib import Path

from .. import specification
from ..signoff.run import ROWS

RECORD = specification.REPO / "docs" / "candidates.json"


def collect(builds: dict[str, Path], path: Path = RECORD) -> dict:
    """{candidate: {"matrix": [...], "mc": [...]}} from each build's stress run, merged into `path`."""
    data = json.loads(path.read_text()) if path.exists() else {}
    for name, build in builds.items():
        entry = {}
        for part in ("matrix", "mc"):
            f = Path(build) / "stress" / f"{part}.json"
            if not f.exists():
                raise FileNotFoundError(f"{f}: run `obtau signoff --stress` for {name} first")
            keep = ("key", "code") + tuple(k for _, k in ROWS)
            entry[part] = [{k: r.get(k) for k in keep} for r in json.loads(f.read_text())]
        data[name] = entry
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


def load(path: Path = RECORD) -> dict:
    return json.loads(path.read_text()) if path.exists() else {}


def failures(entry: dict) -> dict[str, int]:
    """Per row: the stress conditions (matrix and draws) at which it fails; a missing figure fails."""
    rows = specification.rows()
    out = {row: 0 for row, _ in ROWS}
    for r in entry["matrix"] + entry["mc"]:
        for row, k in ROWS:
            v = r.get(k)
            if v is None or not rows[row].passes(v):
                out[row] += 1
    return out


def worst(entry: dict, part: str = "matrix") -> dict[str, float | None]:
    """Per row: the worst figure over `part` (None where a simulation failed)."""
    rows = specification.rows()
    out = {}
    for row, k in ROWS:
        vals = [r.get(k) for r in entry[part]]
        if any(v is None for v in vals) or not vals:
            out[row] = None
            continue
        out[row] = max(vals) if rows[row].kind == "max" else min(vals)
    return out


def typical(entry: dict) -> dict:
    return next(r for r in entry["matrix"] if r["key"].startswith("tt/nom/nom/1.2V/27C"))


def main(argv: list[str]) -> int:
    builds = {}
    for a in argv:
        name, _, build = a.partition("=")
        if not build:
            sys.stderr.write(f"candidates: expected NAME=BUILD, got {a!r}\n")
            return 2
        builds[name] = Path(build)
    data = collect(builds)
    print(f"wrote {RECORD}: " + ", ".join(f"{n} ({sum(failures(e).values())} failing condition-rows)"
                                         for n, e in data.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
