"""Hold every measured figure against the specification file.

Benches write their figures to build/results/<bench>.json as
    {"bench": name, "figures": [{"row": id, "value": x, "condition": "tt/27C/1.2V", "typical": bool}]}
This script gathers them, and for every row of the specification prints the
brief's limit, the limit in force, the typical and worst measured values, the
condition of the worst, the margin, and pass or fail.  It exits 1 on any fail, when a
figure names a row the specification does not have, and when a row has no measured
figure at all (the gate fails closed: a block that was never simulated does not pass);
`--partial` prints the same table for what has been measured and names the rest.
A results file that is not JSON, a figure without its row or value, and a figure that
is not a physical measurement (NaN, infinite, or negative where the quantity cannot be:
a current, a noise voltage, a time, an area, a ripple) are errors, exit 2.
"""

from __future__ import annotations

import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import specification
from ..benches.ngspice import BUILD

RESULTS = BUILD / "results"  # the judged view's figures: the extracted netlist's (and the layout's area)
SCHEMATIC = "schematic"  # build/schematic: the schematic's figures, reported beside the judged ones
# units whose measured figure cannot be negative, and rows of other units that cannot either
NONNEGATIVE_UNITS = ("uA", "nA", "uVrms", "us", "mm2", "MHz", "%")
NONNEGATIVE_ROWS = ("ripple",)  # a max - min of |H| in dB


class ResultsError(ValueError):
    """A results file or figure that cannot be judged (the message names the file and the figure)."""


@dataclass
class Verdict:
    row: specification.Row
    typical: float | None
    worst: float | None
    worst_at: str
    n: int

    @property
    def measured(self) -> bool:
        return self.n > 0

    @property
    def ok(self) -> bool:
        return self.measured and self.row.passes(self.worst)

    @property
    def margin(self) -> float | None:
        return None if not self.measured else self.row.margin(self.worst)


def write(bench: str, figures: list[dict], folder: str = "results") -> Path:
    """Write a bench's figures where gather() reads them: build/results/<bench>.json (another
    `folder` under build/ keeps figures out of the check, e.g. the untrimmed ones)."""
    from ..benches import ngspice

    folder = ngspice.BUILD / folder  # read at call time: benches may point BUILD elsewhere
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{bench}.json"
    out.write_text(json.dumps({"bench": bench, "figures": figures}, indent=1))
    return out


def gather(folder: Path = RESULTS) -> list[dict]:
    figs: list[dict] = []
    if folder.is_dir():
        for p in sorted(folder.glob("*.json")):
            try:
                data = json.loads(p.read_text())
            except (OSError, UnicodeDecodeError) as exc:
                raise ResultsError(f"{p}: cannot read: {exc}") from None
            except json.JSONDecodeError as exc:
                raise ResultsError(f"{p}: not JSON (truncated?): {exc.msg} at line {exc.lineno}") from None
            if not isinstance(data, dict) or not isinstance(data.get("figures"), list):
                raise ResultsError(f"{p}: no list of figures")
            for k, f in enumerate(data["figures"]):
                if not isinstance(f, dict) or "row" not in f or "value" not in f:
                    raise ResultsError(f"{p}: figure {k + 1}: needs a row and a value")
                figs.append({**f, "bench": data.get("bench", p.stem), "file": str(p), "index": k + 1})
    return figs


def physical(f: dict, row: specification.Row) -> None:
    """Refuse a figure that is not a measurement of the row's quantity."""
    v = f["value"]
    where = f"{f.get('file', 'results')}: figure {f.get('index', '?')} ({row.id}, {f.get('condition', '?')})"
    if isinstance(v, bool) or not isinstance(v, (int, float)):
        raise ResultsError(f"{where}: value {v!r} is not a number")
    if not math.isfinite(v):
        raise ResultsError(f"{where}: value {v} is not a finite measurement")
    if v < 0 and (row.unit in NONNEGATIVE_UNITS or row.id in NONNEGATIVE_ROWS):
        raise ResultsError(f"{where}: {v:g} {row.unit} is negative, which a {row.parameter.lower()} cannot be")


def judge(figs: list[dict], rows: dict[str, specification.Row]) -> tuple[list[Verdict], list[str]]:
    unknown = sorted({str(f["row"]) for f in figs if f["row"] not in rows})
    for f in figs:
        if f["row"] in rows:
            physical(f, rows[f["row"]])
    out = []
    for rid, row in rows.items():
        mine = [f for f in figs if f["row"] == rid]
        if not mine:
            out.append(Verdict(row, None, None, "", 0))
            continue
        worst = min(mine, key=lambda f: row.margin(f["value"]))
        typ = [f["value"] for f in mine if f.get("typical")]
        out.append(Verdict(row, typ[0] if typ else None, worst["value"], worst.get("condition", ""), len(mine)))
    return out, unknown


def _f(x: float | None) -> str:
    return "-" if x is None else f"{x:.4g}"


def table(verdicts: list[Verdict]) -> str:
    head = ["row", "unit", "brief", "in force", "typical", "worst", "worst at", "margin", "n", "result"]
    lines = [head]
    for v in verdicts:
        r = v.row
        sym = {"max": "<=", "min": ">=", "nominal": "="}[r.kind]
        res = "not measured" if not v.measured else ("pass" if v.ok else "FAIL")
        lines.append([r.id, r.unit, f"{sym} {r.brief:g}", f"{sym} {r.limit:g}" + (" *" if r.revised else ""),
                      _f(v.typical), _f(v.worst), v.worst_at or "-", _f(v.margin), str(v.n), res])
    w = [max(len(l[i]) for l in lines) for i in range(len(head))]
    return "\n".join("  ".join(c.ljust(w[i]) for i, c in enumerate(l)) for l in lines)


def main(argv: list[str] | None = None) -> int:
    import argparse

    p = argparse.ArgumentParser(prog="obtau check")
    p.add_argument("--results", type=Path, default=RESULTS)
    p.add_argument("--spec", type=str, default=None)
    p.add_argument("--partial", action="store_true",
                   help="judge what has been measured; unmeasured rows are named but do not fail")
    p.add_argument("--json", type=Path, default=None, help="write the verdicts here")
    a = p.parse_args(argv)
    try:
        rows = specification.rows(a.spec)
        verdicts, unknown = judge(gather(a.results), rows)
    except (specification.SpecError, ResultsError) as exc:
        sys.stderr.write(f"obtau check: error: {exc}\n")
        return 2
    print(table(verdicts))
    revised = [v.row for v in verdicts if v.row.revised]
    for r in revised:
        print(f"* {r.id}: limit revised from {r.brief:g} to {r.limit:g}: {r.reason}")
    fails = [v.row.id for v in verdicts if v.measured and not v.ok]
    missing = [v.row.id for v in verdicts if not v.measured]
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps([{"row": v.row.id, "brief": v.row.brief, "limit": v.row.limit,
                                       "typical": v.typical, "worst": v.worst, "worst_at": v.worst_at,
                                       "margin": v.margin, "n": v.n,
                                       "result": "not measured" if not v.measured else ("pass" if v.ok else "fail")}
                                      for v in verdicts], indent=1))
    if unknown:
        print(f"figures for rows the specification does not have: {', '.join(unknown)}")
    if missing:
        print(f"NOT MEASURED ({len(missing)} of {len(verdicts)} rows have no figure): {', '.join(missing)}")
    if fails:
        print(f"FAIL: {', '.join(fails)}")
    bad = bool(fails or unknown or (missing and not a.partial))
    if missing and not a.partial:
        verdict = "FAILED (rows not measured count as failing)"
    elif bad:
        verdict = "FAILED"
    else:
        verdict = "passed for every measured row (partial table)" if missing else "passed for every row"
    print("specification check: " + verdict)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
