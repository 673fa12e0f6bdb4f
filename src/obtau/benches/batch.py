"""Several benches of one condition in one ngspice process, with the numbers of one process per bench.

Each bench keeps its own template (templates/*.spice) and is rendered as for a run of its own; this
module takes the rendered decks of one condition and writes one deck (templates/batch.spice) that
holds the circuit once, with sources that serve every bench, and runs each bench's control script in
turn: it sets the sources' small-signal magnitudes to that bench's (`alter`), changes to the bench's
folder (`cd`) so that its outputs land where its reader looks, and runs the bench's analysis.

Why the numbers are those of the separate runs: each analysis solves its operating point afresh from
the same nodeset, and the circuit each bench sees is the same (`same_circuit` checks the decks line
by line, sources aside); a small-signal magnitude does not enter the operating point or a transient.
The benches whose deck starts the block from off (no nodeset: the disabled supply current and the
enable transient) share a second process whose enable source is the enable bench's edge, at 0 V
when the operating point is solved. tests/test_batch.py compares a batched condition with its
separate runs, file by file, at two conditions.
"""

from __future__ import annotations

import re
from pathlib import Path

from . import ngspice

SOURCES = ("vdd", "ven", "vinp", "vinn")  # the bench-side sources the batch deck shares (templates/batch.spice)
_SIN = re.compile(r"sin\([^)]*\)", re.I)


def _netlist(deck: str) -> list[str]:
    """The lines before `.control`, comments and blank lines out."""
    return [l for l in deck.split(".control", 1)[0].splitlines() if l.strip() and not l.lstrip().startswith("*")]


def _source(deck: str, name: str) -> str:
    """The value part of a source line (`vinp inp cm dc 0 ac 0.5` -> `dc 0 ac 0.5`)."""
    for line in _netlist(deck):
        tok = line.split(None, 3)
        if tok and tok[0].lower() == name:
            return tok[3] if len(tok) > 3 else ""
    raise ngspice.SimError(f"no source {name} in the deck")


def acmag(value: str) -> float:
    """The small-signal magnitude of a source's value (0 where it has no `ac`)."""
    tok = _SIN.sub("", value).split()
    low = [t.lower() for t in tok]
    return float(tok[low.index("ac") + 1]) if "ac" in low else 0.0


def dc_value(value: str) -> float:
    """A source's value at the operating point: its `dc` value, a plain value, or a PWL's first value."""
    low = value.lower().strip()
    m = re.match(r"pwl\(\s*\S+\s+(\S+)", low)
    if m:
        return float(m.group(1))
    tok = _SIN.sub("", low).split()
    if "dc" in tok:
        return float(tok[tok.index("dc") + 1])
    return float(tok[0]) if tok and tok[0] != "ac" else 0.0


def same_circuit(decks: list[str]) -> list[str]:
    """The circuit lines the decks share, sources aside; refuses decks whose circuits differ."""
    def body(d: str) -> list[str]:
        return [l for l in _netlist(d) if l.split(None, 1)[0].lower() not in SOURCES]

    first = body(decks[0])
    for d in decks[1:]:
        if body(d) != first:
            raise ngspice.SimError("benches of one batch must simulate the same circuit (sources aside)")
    return first


def control(deck: str) -> list[str]:
    """A bench's control script: the lines between `.control` and `.endc`, its `done` marker out."""
    inner = deck.split(".control", 1)[1].split(".endc", 1)[0]
    return [l for l in inner.strip("\n").splitlines() if l.strip() != "echo done > done"]


def combine(name: str, folder: Path, runs: list[ngspice.Run], form: str) -> ngspice.Run:
    """One run for `runs` (rendered decks of one condition, each with its own folder): the circuit once,
    then each bench's control script in its folder. The enable source and the tone are the transient
    bench's (if any); every bench's enable level at the operating point must match it."""
    decks = [r.deck for r in runs]
    same_circuit(decks)
    tran = [d for d in decks if _SIN.search(_source(d, "vinp"))]
    en = _source(tran[0] if tran else decks[0], "ven")
    vdd = dc_value(_source(decks[0], "vdd"))
    for d in decks:
        if dc_value(_source(d, "ven")) != dc_value(en) or dc_value(_source(d, "vdd")) != vdd:
            raise ngspice.SimError(f"{name}: a bench's supply or enable level differs from the batch's")
    tone = {s: _SIN.search(_source(tran[0], s)).group(0) if tran else "" for s in ("vinp", "vinn")}
    shared = {"vdd": f"dc {vdd:.12g} ac 0", "ven": en, "vinp": f"dc 0 ac 0 {tone['vinp']}".strip(),
              "vinn": f"dc 0 ac 0 180 {tone['vinn']}".strip()}
    netlist = []
    for line in _netlist(decks[0]):
        tok = line.split(None, 3)
        netlist.append(" ".join(tok[:3] + [shared[tok[0].lower()]]) if tok[0].lower() in SOURCES else line)
    script: list[str] = []
    for r, d in zip(runs, decks):
        script += [f"* ---- {r.name}", f"cd {r.folder.resolve()}"]
        script += [f"alter @{s}[acmag]={acmag(_source(d, s)):.12g}" for s in ("vdd", "vinp", "vinn")]
        script += control(d) + ["echo done > done"]
    script.append(f"cd {folder.resolve()}")
    deck = ngspice.render("batch.spice", form=form, benches=", ".join(r.name.rsplit("/", 1)[-1] for r in runs),
                          netlist="\n".join(netlist), control="\n".join(script))
    return ngspice.Run(name, folder, deck)
