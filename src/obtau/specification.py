"""The specification file, read once: limits, conditions, corners and seeds."""

from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SPEC_PATH = Path(os.environ.get("OBTAU_SPEC", REPO / "specification" / "obtau.toml"))

KINDS = ("max", "min", "nominal")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    id: str
    parameter: str
    unit: str
    kind: str
    brief: float
    limit: float
    reason: str
    bench: str
    conditions: str
    tol: float = 0.0

    @property
    def revised(self) -> bool:
        return self.limit != self.brief

    def passes(self, value: float) -> bool:
        if self.kind == "max":
            return value <= self.limit
        if self.kind == "min":
            return value >= self.limit
        return abs(value - self.limit) <= self.tol

    def margin(self, value: float) -> float:
        """Positive when inside the limit, in the row's unit."""
        if self.kind == "max":
            return self.limit - value
        if self.kind == "min":
            return value - self.limit
        return self.tol - abs(value - self.limit)


NUMBERS = ("brief", "limit", "tol")
TEXTS = ("id", "parameter", "unit", "kind", "reason", "bench", "conditions")


def _row(r: object, k: int, where: str) -> Row:
    """One [[row]] table as a Row, or a SpecError that names the row and what is wrong."""
    if not isinstance(r, dict):
        raise SpecError(f"{where}: row {k + 1} is not a table")
    name = f"row {k + 1} ({r['id']!r})" if isinstance(r.get("id"), str) else f"row {k + 1}"
    required = [f.name for f in Row.__dataclass_fields__.values() if f.name != "tol"]
    missing = [f for f in required if f not in r]
    if missing:
        raise SpecError(f"{where}: {name}: missing key {', '.join(missing)}")
    extra = sorted(set(r) - set(Row.__dataclass_fields__))
    if extra:
        raise SpecError(f"{where}: {name}: unknown key {', '.join(extra)}")
    for f in NUMBERS:
        if f in r and (isinstance(r[f], bool) or not isinstance(r[f], (int, float))):
            raise SpecError(f"{where}: {name}: {f} must be a number, not {r[f]!r}")
    for f in TEXTS:
        if not isinstance(r[f], str):
            raise SpecError(f"{where}: {name}: {f} must be text, not {r[f]!r}")
    row = Row(**{**r, **{f: float(r[f]) for f in NUMBERS if f in r}})
    if row.kind not in KINDS:
        raise SpecError(f"{where}: {name}: kind {row.kind!r} not in {KINDS}")
    if row.revised and not row.reason.strip():
        raise SpecError(f"{where}: {name}: limit {row.limit:g} differs from the brief's {row.brief:g} without a reason")
    return row


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    """The specification; any fault in the file is a SpecError naming the file, the row or line and
    what is wrong."""
    p = Path(path) if path else SPEC_PATH
    try:
        with open(p, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as exc:
        raise SpecError(f"{p}: cannot read: {exc.strerror or exc}") from None
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{p}: not valid TOML: {exc}") from None
    if not isinstance(data.get("row"), list) or not data["row"]:
        raise SpecError(f"{p}: no [[row]] tables")
    rows = [_row(r, k, str(p)) for k, r in enumerate(data["row"])]
    ids = [r.id for r in rows]
    dup = sorted({i for i in ids if ids.count(i) > 1})
    if dup:
        raise SpecError(f"{p}: row id {', '.join(dup)} given twice")
    data["rows"] = {r.id: r for r in rows}
    return data


def rows(path: str | None = None) -> dict[str, Row]:
    return load(path)["rows"]


def target(path: str | None = None) -> dict:
    return load(path)["target"]


def conditions(path: str | None = None) -> dict:
    return load(path)["conditions"]
