"""Where a generated report goes: a file (its folder made, its name printed) or standard output."""

from __future__ import annotations

from pathlib import Path


def emit(text: str, out: str | Path | None) -> None:
    if out:
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        print(f"wrote {out}")
    else:
        print(text)
