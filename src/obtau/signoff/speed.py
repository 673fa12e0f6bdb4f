"""Where the sign-off's time goes, and the old engine against the new one in one run (issue 13).

`python -m obtau.signoff.speed [--form full] [--subset all|stress|ci]` (make speed) runs, on this commit's
design and this machine:

1. the profile of one condition: each bench of the typical point run alone with ngspice's accounting
   (`.options acct`), split into netlist and kit-library reading, subcircuit and parameter expansion,
   parsing, and analysis;
2. the old sign-off: the schematic alone, one ngspice process per bench with the kit's spinit unchanged
   (two OpenMP threads a process: the engine `legacy` of run.ENGINES, as `make signoff` ran before);
3. the new sign-off: the schematic and the extracted netlist, batched, one thread a process. The extracted
   part is the judged view's sign-off over the subset: it writes build/extracted and build/results as
   `make signoff` does (the datasheet says over how many conditions and draws); the schematic's and the
   old engine's go to build/speed_* only.

Each phase's wall time, the CPU time of its ngspice processes and of Python, and the bytes the benches
wrote are recorded; the old and new schematic figures must be identical (the engines change how the
benches run, not what they compute). Written to build/speed.json; the ratio is old wall time over new.
"""

from __future__ import annotations

import json
import re
import resource
import time
from pathlib import Path

from ..benches import ngspice
from . import corners, run

ACCT = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time", "Total analysis time",
        "Total elapsed time")


def _cpu() -> tuple[float, float]:
    ch, me = resource.getrusage(resource.RUSAGE_CHILDREN), resource.getrusage(resource.RUSAGE_SELF)
    return ch.ru_utime + ch.ru_stime, me.ru_utime + me.ru_stime


def _bytes(folder: Path) -> int:
    return sum(p.stat().st_size for p in folder.rglob("*") if p.is_file()) if folder.exists() else 0


def timed(label: str, fn, folders: list[str], progress=print) -> dict:
    """Run fn(); its wall time, the CPU of the ngspice processes it started and of Python, bytes written."""
    c0, p0, t0 = *_cpu(), time.monotonic()
    out = fn()
    c1, p1, t1 = *_cpu(), time.monotonic()
    rec = {"wall_s": t1 - t0, "ngspice_cpu_s": c1 - c0, "python_cpu_s": p1 - p0,
           "bytes_written": sum(_bytes(ngspice.BUILD / f) for f in folders), "results": out}
    progress(f"[speed] {label}: {rec['wall_s']:.0f} s wall, ngspice {rec['ngspice_cpu_s']:.0f} s CPU, "
             f"Python {rec['python_cpu_s']:.0f} s CPU, {rec['bytes_written'] / 1e6:.0f} MB written")
    return rec


def profile(form: str, progress=print) -> dict:
    """ngspice's own accounting of each bench of the typical point, run alone (one thread)."""
    p = run.matrix_points(None, "all", [corners.typical()], tag="speed_profile")[0]
    runs = run.prepare(p, form, run.netlist(), engine="single") + run.prepare_chirp(p, form, run.netlist())
    out = {}
    for k, r in enumerate(runs, 1):
        r.deck = r.deck.replace("\n.control", "\n.options acct\n.control", 1).replace(
            "echo done > done", "rusage all\necho done > done")
        t0 = time.monotonic()
        ngspice.run(r)
        wall = time.monotonic() - t0
        log = (r.folder / "ngspice.log").read_text(errors="replace")
        acct = {}
        for key in ACCT:
            vals = [float(v) for v in re.findall(rf"{re.escape(key)}(?: \(seconds\))?\s*=\s*([-+0-9.eE]+)", log)]
            acct[key] = sum(vals) if key != "Total elapsed time" else (vals[-1] if vals else None)
        out[r.name.rsplit("/", 1)[-1]] = {"process_wall_s": wall, **acct}
        progress(f"  [{k}/{len(runs)}] {r.name}: {wall:.2f} s")
    return out


def compare(form: str = "full", subset: str = "all", progress=print) -> dict:
    if subset == "stress":
        cs, n = corners.stress_corners(), corners.stress_runs()
    elif subset == "ci":
        cs, n = corners.ci_corners(), corners.ci_runs()
    else:
        cs, n = corners.matrix(), None
    ev = run.extracted_view()
    rec: dict = {"form": form, "subset": subset, "cores": ngspice.cores(), "conditions": len(cs),
                 "profile": profile(form, progress)}
    rec["old"] = timed("old: schematic, one process a bench, kit spinit", lambda: run.signoff(
        form, corners=cs, mc_runs=n, tag="speed_legacy", progress=progress, engine="legacy", results="speed"),
        ["speed_legacy"], progress)
    rec["new_schematic"] = timed("new: schematic, batched", lambda: run.signoff(
        form, corners=cs, mc_runs=n, tag="speed_schematic", progress=progress, results="speed"),
        ["speed_schematic"], progress)
    ecs = cs if subset == "stress" else [corners.typical()] + cs  # the stress set holds typical already
    rec["new_extracted"] = timed("new: extracted, batched", lambda: run.signoff(
        form, corners=ecs, mc_runs=n, tag="extracted", progress=progress, results="results", **ev),
        ["extracted"], progress)
    old, new = rec["old"]["results"], rec["new_schematic"]["results"]
    rec["identical"] = {part: run._summary(old[part]) == run._summary(new[part]) for part in old}
    for k in ("old", "new_schematic", "new_extracted"):
        rec[k].pop("results")
    new_wall = rec["new_schematic"]["wall_s"] + rec["new_extracted"]["wall_s"]
    rec["ratio_both"] = rec["old"]["wall_s"] / new_wall
    rec["ratio_schematic"] = rec["old"]["wall_s"] / rec["new_schematic"]["wall_s"]
    (ngspice.BUILD / "speed.json").write_text(json.dumps(rec, indent=1))
    progress(f"[speed] old {rec['old']['wall_s']:.0f} s (schematic); new {new_wall:.0f} s (schematic "
             f"{rec['new_schematic']['wall_s']:.0f} s + extracted {rec['new_extracted']['wall_s']:.0f} s): "
             f"ratio {rec['ratio_both']:.2f} (schematic alone {rec['ratio_schematic']:.2f}); "
             f"figures identical old/new: {rec['identical']}")
    return rec


def main(argv: list[str] | None = None) -> int:
    import argparse

    p = argparse.ArgumentParser(prog="python -m obtau.signoff.speed")
    p.add_argument("--form", choices=("short", "full"), default="full")
    p.add_argument("--subset", choices=("all", "stress", "ci"), default="all")
    p.add_argument("--profile-only", action="store_true", help="redo the one-condition profile in build/speed.json")
    a = p.parse_args(argv)
    if a.profile_only:
        path = ngspice.BUILD / "speed.json"
        rec = json.loads(path.read_text()) if path.exists() else {}
        rec["profile"] = profile(a.form)
        path.write_text(json.dumps(rec, indent=1))
        return 0
    rec = compare(a.form, a.subset)
    return 0 if all(rec["identical"].values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
