"""Run ngspice in batch on a generated deck and read its `wrdata` tables.

ngspice is run directly (vlsirtools cannot read ngspice 45 raw files); each deck
lives in its own folder under build/ with the kit's `combined/spinit` copied
beside it as `.spiceinit` (plus one line: one OpenMP thread per process, `write_spiceinit`).
"""

from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from string import Template
from typing import Callable, Iterable

import numpy as np

from ..specification import REPO

TEMPLATES = Path(__file__).resolve().parent / "templates"
BUILD = Path(os.environ.get("OBTAU_BUILD", REPO / "build"))


class SimError(RuntimeError):
    pass


def pdk_lib() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return Path(root) / pdk / "libs.tech" / "combined" / "sky130.lib.spice"


def spinit() -> Path:
    return pdk_lib().parent / "spinit"


# The kit's spinit leaves ngspice's OpenMP device evaluation at its default of two threads. The benches
# run one ngspice per core, and there the second thread only spins: eight hd3 transients (full form) in
# parallel on 8 cores took 72 s with it and 18 s with one thread each, with bit-identical results.
ONE_THREAD = "\n* obtau: one thread per ngspice; the benches run one process per core\nset num_threads=1\n"


def write_spiceinit(folder: Path, one_thread: bool = True) -> None:
    """The kit's combined/spinit beside a deck as `.spiceinit`, with ngspice held to one thread
    (`one_thread` False: the kit's file unchanged, as the benches ran before; the speed comparison)."""
    (folder / ".spiceinit").write_text(spinit().read_text() + (ONE_THREAD if one_thread else ""))


def render(template: str, **values) -> str:
    """Fill a bench template; a missing value is an error, not a silent blank."""
    text = (TEMPLATES / template).read_text()
    return Template(text).substitute(**values)


@dataclass
class Run:
    name: str
    folder: Path
    deck: str
    one_thread: bool = True


def run(r: Run, timeout: float = 3600.0) -> Path:
    """Write the deck, run ngspice -b, raise with the log tail on failure."""
    r.folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(r.folder, r.one_thread)
    deck = r.folder / "deck.spice"
    deck.write_text(r.deck)
    log = r.folder / "ngspice.log"
    with open(log, "w") as fh:
        p = subprocess.run(["ngspice", "-b", deck.name], cwd=r.folder, stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = p.returncode != 0 or "Error" in text and "simulation(s) aborted" in text
    if bad or not (r.folder / "done").exists():
        tail = "\n".join(text.splitlines()[-15:])
        raise SimError(f"ngspice failed for {r.name} (exit {p.returncode}) in {r.folder}:\n{tail}")
    return r.folder


def cores() -> int:
    """The cores this process may run on (what `nproc` says: a `taskset` is honoured, unlike os.cpu_count)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # not on Linux
        return os.cpu_count() or 1


def run_many(runs: Iterable[Run], jobs: int | None = None, progress: Callable[[str], None] = print,
             tolerant: bool = False):
    """Run decks in parallel over all cores, printing `k/n name` as each finishes.

    A failed run raises, unless `tolerant`: then every run is tried and the names of the
    failed ones are returned (their readers will find no result)."""
    runs = list(runs)
    jobs = jobs or cores()
    failed: list[str] = []
    done = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(run, r): i for i, r in enumerate(runs)}
        for fut in as_completed(futs):
            i = futs[fut]
            done += 1
            try:
                fut.result()
                progress(f"  [{done}/{len(runs)}] {runs[i].name}")
            except (SimError, subprocess.TimeoutExpired):
                if not tolerant:
                    raise
                failed.append(runs[i].name)
                progress(f"  [{done}/{len(runs)}] {runs[i].name}: FAILED")
    return failed if tolerant else [r.folder for r in runs]


OP_MARGIN = 0.3  # V: a node of a converged operating point may lie this far outside the supply, no further


def physical_op(folder: Path, margin: float = OP_MARGIN) -> None:
    """Refuse an operating point that converged to a non-physical state: op.txt (`print all` after `op`)
    with a node voltage more than `margin` below ground or above the supply node vdd (seen at ff with low
    resistors before the bias core was in the nodeset: bias-resistor nodes at 16 V, the filter's gain 0.06)."""
    text = (folder / "op.txt").read_text() if (folder / "op.txt").exists() else ""
    v = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    v = {k: x for k, x in v.items() if "#" not in k and not k.startswith("i(")}
    if "vdd" not in v:
        raise SimError(f"no operating point (node vdd) in {folder / 'op.txt'}")
    bad = sorted(((x, k) for k, x in v.items() if x < -margin or x > v["vdd"] + margin), key=lambda t: -abs(t[0]))
    if bad:
        raise SimError(f"non-physical operating point in {folder}: " + ", ".join(f"{k} = {x:.3g} V" for x, k in bad[:4]))


def read_table(path: Path) -> np.ndarray:
    """A `wrdata` file: columns as written (x, y pairs), header-free."""
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        raise SimError(f"empty table {path}")
    return data


def read_complex(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """wrdata of one complex vector from an AC run: freq, re, im per line."""
    d = read_table(path)
    return d[:, 0], d[:, 1] + 1j * d[:, 2]
