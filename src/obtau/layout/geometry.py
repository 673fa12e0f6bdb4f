"""Rectangles in microns, snapped to the SKY130 5 nm manufacturing grid."""

from __future__ import annotations

from dataclasses import dataclass

GRID = 0.005  # um


def snap(v: float) -> float:
    """Nearest manufacturing-grid point, as a clean float."""
    return round(round(v / GRID) * GRID, 3)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self) -> None:
        x1, x2 = sorted((snap(self.x1), snap(self.x2)))
        y1, y2 = sorted((snap(self.y1), snap(self.y2)))
        object.__setattr__(self, "x1", x1)
        object.__setattr__(self, "x2", x2)
        object.__setattr__(self, "y1", y1)
        object.__setattr__(self, "y2", y2)

    @classmethod
    def centered(cls, cx: float, cy: float, w: float, h: float) -> "Rect":
        cx, cy = snap(cx), snap(cy)  # on-grid centre: a w=0.26 via stays 0.26 wide
        return cls(cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    @property
    def width(self) -> float:
        return self.x2 - self.x1

    @property
    def height(self) -> float:
        return self.y2 - self.y1

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def mirrored_x(self) -> "Rect":
        """Mirror about the y axis (x -> -x)."""
        return Rect(-self.x2, self.y1, -self.x1, self.y2)

    def grown(self, d: float) -> "Rect":
        return Rect(self.x1 - d, self.y1 - d, self.x2 + d, self.y2 + d)

    def union(self, other: "Rect") -> "Rect":
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1),
                    max(self.x2, other.x2), max(self.y2, other.y2))

    def frame(self, width: float) -> list["Rect"]:
        """Four rectangles forming a ring of `width` whose outer edge is this rectangle."""
        w = width
        return [
            Rect(self.x1, self.y1, self.x2, self.y1 + w),  # bottom
            Rect(self.x1, self.y2 - w, self.x2, self.y2),  # top
            Rect(self.x1, self.y1, self.x1 + w, self.y2),  # left
            Rect(self.x2 - w, self.y1, self.x2, self.y2),  # right
        ]


def bound(rs: list[Rect]) -> Rect:
    """The bounding box of rectangles (at least one)."""
    out = rs[0]
    for r in rs[1:]:
        out = out.union(r)
    return out


def touch(a: Rect, b: Rect) -> bool:
    return a.x1 <= b.x2 and b.x1 <= a.x2 and a.y1 <= b.y2 and b.y1 <= a.y2


def merge_touching(rs: list[Rect]) -> list[Rect]:
    """Bounding boxes of groups of touching rectangles."""
    groups: list[list[Rect]] = []
    for r in rs:
        hit = [i for i, g in enumerate(groups) if any(touch(r, m) for m in g)]
        merged = [r] + [m for i in hit for m in groups[i]]
        groups = [g for i, g in enumerate(groups) if i not in hit] + [merged]
    return [bound(g) for g in groups]
