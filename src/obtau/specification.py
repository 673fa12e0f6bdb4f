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


@lru_cache(maxsize=None)
def load(path: str | None = None) -> dict:
    p = Path(path) if path else SPEC_PATH
    with open(p, "rb") as fh:
        data = tomllib.load(fh)
    rows = []
    for r in data.get("row", []):
        row = Row(**r)
        if row.kind not in KINDS:
            raise SpecError(f"row {row.id}: kind {row.kind!r} not in {KINDS}")
        if row.revised and not row.reason.strip():
            raise SpecError(f"row {row.id}: limit {row.limit} differs from the brief's {row.brief} without a reason")
        rows.append(row)
    data["rows"] = {r.id: r for r in rows}
    return data


def rows(path: str | None = None) -> dict[str, Row]:
    return load(path)["rows"]


def target(path: str | None = None) -> dict:
    return load(path)["target"]


def conditions(path: str | None = None) -> dict:
    return load(path)["conditions"]
