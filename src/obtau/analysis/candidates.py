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


def collect(builds: dict[str, Path], path: Path = RECORD, parts: tuple[str, ...] = ("matrix", "mc")) -> dict:
    """{candidate: {"matrix": [...], "mc": [...]}} from each build's stress run, merged into `path`."""
    data = json.loads(path.read_text()) if path.exists() else {}
    for name, build in builds.items():
        entry = {}
        for part in parts:
            f = Path(build) / "stress" / f"{part}.json"
            if not f.exists():
                raise FileNotFoundError(f"{f}: run `obtau signoff --stress` for {name} first")
            keep = ("key", "code") + tuple(k for _, k in ROWS)
            entry[part] = [{k: r.get(k) for k in keep} for r in json.loads(f.read_text())]
        data[name] = {**data.get(name, {}), **entry}
    path.write_text(json.dumps(data, indent=1) + "\n")
    return data


def load(path: Path = RECORD) -> dict:
    return json.loads(path.read_text()) if path.exists() else {}


def failures(entry: dict) -> dict[str, int]:
    """Per row: the stress conditions (matrix and draws) at which it fails; a missing figure fails."""
    rows = specification.rows()
    out = {row: 0 for row, _ in ROWS}
    for r in entry.get("matrix", []) + entry.get("mc", []):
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


def cell_a(build: Path, conditions: list[str], section: int = 1) -> list[dict]:
    """Cell A of `section` as the typical calibration drew it (build/sim/tt/cal2), characterised at each
    condition (fet/res/cap/<vdd>V/<temp>C): its pairs' Gm, its output conductance and the bandpass gain
    gi / (2 (gq + g_out)) that sets the section's flatness (1 at typical by design)."""
    import re
    import shutil

    from ..benches import ngspice
    from ..cells.calibrate import read
    from ..signoff import corners

    src = Path(build) / "sim" / "tt" / "cal2" / f"it0_s{section}A"
    deck = (src / "deck.spice").read_text()
    out = []
    for name in conditions:
        c = corners.parse(name)
        folder = Path(build) / "study" / "cell_a" / c.tag
        folder.mkdir(parents=True, exist_ok=True)
        text = re.sub(r"^\.lib .*$", f".include {corners.library(c)}", deck, flags=re.M)
        text = re.sub(r"^(vdd vdd 0|ven en 0) .*$", lambda m: f"{m.group(1)} {c.vdd:g}", text, flags=re.M)
        text = re.sub(r"^\.temp .*$", f".temp {c.temp:g}", text, flags=re.M)
        text = text.replace(".include cell.spice", f".include {src / 'cell.spice'}")
        ngspice.run(ngspice.Run(f"cell A {name}", folder, text))
        r = read(folder, 3)
        gi, gq, g12 = r["gm"]
        out.append({"condition": name, "gi": gi, "gq": gq, "g12": g12, "g_out": r["g_out"],
                    "gi_over_gq": gi / gq, "bandpass_gain": gi / (2 * (gq + r["g_out"]))})
    return out




NODES = {"v1 (s1)": "xxs1.v1", "v2 (s1)": "xxs1.v2", "out (s1)": "o1", "v1 (s2)": "xxs2.v1", "v2 (s2)": "xxs2.v2",
         "out": ""}


def hd3_nodes(build: Path, condition: str) -> list[dict]:
    """Where the third harmonic is made: the HD3 bench of the stress run at `condition` re-run with every
    section node saved; per node the differential fundamental, HD3 and the common mode at twice the tone."""
    import re

    import numpy as np

    from ..benches import ngspice, suite
    from ..signoff import corners
    from .. import specification as sp

    c = corners.parse(condition)
    src = Path(build) / "stress" / "trim" / c.tag / "hd3"
    folder = Path(build) / "study" / "hd3" / c.tag
    pins = {k: (f"xdut.{v}p", f"xdut.{v}n") if v else ("outp", "outn") for k, v in NODES.items()}
    lets = "".join(f"let d{i} = v({a}) - v({b})\nlet c{i} = (v({a}) + v({b})) / 2\n" for i, (a, b) in enumerate(pins.values()))
    deck = re.sub(r"let vout.*?wrdata tran\.dat vout vin\n",
                  lets + "wrdata tran.dat " + " ".join(f"d{i} c{i}" for i in range(len(pins))) + "\n",
                  (src / "deck.spice").read_text(), flags=re.S)
    ngspice.run(ngspice.Run(f"hd3 nodes {condition}", folder, deck))
    d = ngspice.read_table(folder / "tran.dat")
    f = sp.load()["signal"]["hd3_tone_hz"]
    t = d[:, 0]
    n_per = round((t[-1] - suite.HD3_SETTLE) * f)
    sel = t >= t[-1] - n_per / f - 1e-15
    npts = int(round(n_per / f / (t[1] - t[0])))
    out = []
    for i, name in enumerate(pins):
        x, cm = d[sel, 1 + 2 * i][:npts], d[sel, 2 + 2 * i][:npts]
        sx, sc = np.abs(np.fft.rfft(x - x.mean())), np.abs(np.fft.rfft(cm - cm.mean()))
        out.append({"node": name, "fund_mv": float(sx[n_per] * 2 / npts * 1e3),
                    "hd3_dbc": float(20 * np.log10(sx[3 * n_per] / sx[n_per])),
                    "cm_2f_mv": float(sc[2 * n_per] * 2 / npts * 1e3)})
    return out


def noise_breakdown(build: Path) -> dict[str, float]:
    """Share of the typical part's output noise power by transconductor role and source: the typical noise
    bench re-run with ngspice's per-device summary; keys like "A input pairs, thermal"."""
    import re

    from ..benches import ngspice

    src = Path(build) / "sim" / "tt" / "noise"
    deck = (src / "deck.spice").read_text().replace(".include ../", f".include {src.parent}/")
    deck = re.sub(r"(noise v\(outp,outn\) vinp dec \S+ \S+ \S+)", r"\1 1", deck)
    # after the noise analysis its integrated plot (every device's contribution) is the current one
    deck = re.sub(r"let vn = onoise_total.*?echo done", "print all > contrib.txt\necho done", deck, flags=re.S)
    folder = Path(build) / "study" / "noise"
    ngspice.run(ngspice.Run("noise breakdown", folder, deck))
    role = {"xxa": "A", "xxb": "B", "xxc": "C", "xxbias": "bias"}
    total, parts = None, {}
    for line in (folder / "contrib.txt").read_text().splitlines():
        m = re.match(r"\s*onoise_total(\S*)\s*=\s*([-+0-9.eE]+)", line)
        if not m:
            continue
        name, v = m.group(1).lstrip("_."), float(m.group(2))
        if not name:
            total = v
            continue
        last = name.split(".")[-1]
        if last not in ("id", "1overf") and not last.endswith("_thermal"):
            continue  # device totals and the minor generators (gate, body, series resistances)
        segs = name.split(".")
        cell = next((role[x] for x in segs if x in role), "other")
        dev = next((x for x in segs[1:] if x.startswith("x") and x not in ("xdut",) and x not in role
                    and not x.startswith("xxs")), "")
        kind = ("input pairs" if re.fullmatch(r"xmin\d+[ab](_u\d+)?", dev) else
                "loads and mirrors" if dev.startswith(("xml", "xmff")) else "resistors" if last.endswith("_thermal")
                else "other devices")
        key = f"{cell} {kind}, {'flicker' if last == '1overf' else 'thermal'}"
        parts[key] = parts.get(key, 0.0) + v * v
    return {"total_uvrms": total * 1e6, **{k: p / total**2 for k, p in sorted(parts.items(), key=lambda x: -x[1])}}


def pareto_point(build: Path) -> dict:
    """One point of the noise-current Pareto: a candidate built at a transconductance scale (name@k), its
    typical figures (build/results) and the named conditions of `obtau signoff --corner` (build/study)."""
    typ = {f["row"]: f["value"] for f in json.loads((Path(build) / "schematic" / "ac_tt_schematic.json").read_text())["figures"]}
    out = {"typical": {"active_current": typ["active_current"], "noise": typ["noise"], "hd3": typ["hd3"]}}
    study = Path(build) / "study" / "matrix.json"
    if study.exists():
        out["corners"] = {r["key"]: {k: r.get(k) for k in ("active_current", "noise", "hd3", "ripple_db")}
                          for r in json.loads(study.read_text())}
    return out


def record(name: str, key: str, value, path: Path = RECORD) -> None:
    """Keep a study's result in the record under name/key."""
    data = load(path)
    data.setdefault(name, {})[key] = value
    path.write_text(json.dumps(data, indent=1) + "\n")


def main(argv: list[str]) -> int:
    builds, parts = {}, ("matrix", "mc")
    if argv[:1] in (["--matrix"], ["--mc"]):  # one part only (e.g. the draws re-run on another netlist form)
        parts, argv = (argv[0][2:],), argv[1:]
    for a in argv:
        name, _, build = a.partition("=")
        if not build:
            sys.stderr.write(f"candidates: expected NAME=BUILD, got {a!r}\n")
            return 2
        builds[name] = Path(build)
    data = collect(builds, parts=parts)
    print(f"wrote {RECORD}: " + ", ".join(f"{n} ({sum(failures(e).values())} failing condition-rows)"
                                         for n, e in data.items() if "matrix" in e and "mc" in e))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))


# ---------------------------------------------------------------- hand analysis section 15

CHOSEN = "lean2"  # the scheme the flow builds (design.FilterDesign's defaults are its values)

LABELS = {
    "m3": "milestone-3 cell: each pair one device of two halves, width scaled with its Gm; constant-gm bias",
    "gmloop": "the same degenerated pair on a replica Gm-setting loop that sets the common mode (cells/gmloop.py)",
    "mi": "L = 1 um undegenerated pairs in moderate inversion on the Gm loop, gq a damping resistor",
    "units": "m3's cell with every pair of cells A and B built from one unit device (cell C from its own)",
    "lean": "units with the g12 feedforward replica at half its pair (its mirror doubles)",
    "lean2": "lean with the static-load bias replica at three times the current (enable slew)",
    "lean3": "lean2 with the bias's replicas built of copies of the unit half-device (corners only)",
    "big": "units with L = 1 um input devices, four times the gate area (Pelgrom), common mode 0.685 V",
    "wide": "L = 1 um input devices at twice big's W/L, common mode 0.65 V",
    "lowcm": "lean at a 0.67 V common mode (less overdrive)",
    "ffint": "lean with a common-mode feedforward on every internally driven pair",
}


def _fmt(v, nd=3) -> str:
    return "-" if v is None else f"{v:.{nd}g}"


def section(data: dict | None = None) -> list[str]:
    """Hand analysis section 15 from the record (docs/candidates.json)."""
    from .. import specification as sp

    data = load() if data is None else data
    rows = sp.rows()
    stress = sp.load()["stress"]
    L = ["## 15. Transconductor, bias and common mode: the decision by measurement", "",
         f"Each candidate ran the stress set of the specification ([stress]: typical, {len(stress['corners'])} conditions"
         f" - the worst of the milestone-3 sign-off per row and both slow-PMOS corners at 1.14 V / -40 C - and "
         f"{stress['mc_runs']} Monte Carlo seeds), every bench in short form, trimmed by the production test "
         "(`obtau signoff --stress`, one build per candidate, OBTAU_CANDIDATE=<name>; `python -m "
         "obtau.analysis.candidates` keeps the figures in docs/candidates.json, which this table reads).", ""]
    names = [n for n in LABELS if n in data and "matrix" in data[n]]
    L += _tbl_rows(["candidate", "what"], [[n, LABELS[n]] for n in names])
    L += ["", "Failing stress conditions per row (of the typical part, the corners and the seeds; a failed "
          "simulation counts as failing), and the typical part's current, noise and HD3:", ""]
    head = ["candidate"] + [r for r, _ in ROWS] + ["I typ (uA)", "noise typ", "HD3 typ", "draws on"]
    body = []
    for n in names:
        f, t = failures(data[n]), typical(data[n])
        body.append([n] + [str(f[r]) for r, _ in ROWS] + [_fmt(t.get("active_current"), 4), _fmt(t.get("noise")),
                                                          _fmt(t.get("hd3")), data[n].get("mc_netlist", "-")])
    L += _tbl_rows(head, body)
    only = [n for n in LABELS if n in data and "typical_only" in data[n]]
    if only:
        L += ["", "Candidates stopped at typical (the typical part already fails a row, or gives nothing the others do "
              "not); their typical figures:", ""]
        L += _tbl_rows(["candidate", "what", "I (uA)", "noise (uVrms)", "HD3 (dBc)", "ripple (dB)", "enable (us)"],
                       [[n, LABELS[n]] + [_fmt(data[n]["typical_only"].get(k), 4) for k in
                                          ("active_current", "noise", "hd3", "ripple", "enable_time")] for n in only])
    cells = [n for n in data if "cell_a" in data[n]]
    chosen = CHOSEN if CHOSEN in names else None
    if cells:
        conds = [r["condition"] for r in data[cells[0]]["cell_a"]]
        L += ["", "Why units: section 1's cell A as calibrated at typical, characterised at each condition "
              "(`candidates.cell_a`). Its bandpass gain gi / (2 (gq + g_out)) is the section's flatness (1 = flat; "
              "the magnitude at resonance is |1 - 2 k|). Drawn with each pair's own width, gi and gq fall in "
              "different model bins and their ratio moves with the corner; drawn from one unit device it holds, "
              "and only the output conductance g_out moves it:", ""]
        hd = ["condition"] + [f"{n}: gi/gq, g_out (uS), k" for n in cells]
        body = []
        for i, c in enumerate(conds):
            body.append([c] + [f"{data[n]['cell_a'][i]['gi_over_gq']:.3f}, {data[n]['cell_a'][i]['g_out'] * 1e6:.2f}, "
                               f"{data[n]['cell_a'][i]['bandpass_gain']:.3f}" for n in cells])
        L += _tbl_rows(hd, body)
    if chosen:
        L += decision(data, chosen)
    return L


def decision(data: dict, chosen: str) -> list[str]:
    """The choice, its reasons and what the chosen cell still fails, from the record."""
    from .. import specification as sp

    rows = sp.rows()
    e = data[chosen]
    fails = failures(e)
    w_m, w_d = worst(e, "matrix"), worst(e, "mc") if e.get("mc") else {}
    m3 = failures(data["m3"]) if "m3" in data else None
    L = ["", f"Chosen: **{chosen}** ({LABELS.get(chosen, '')}); it is the design the flow builds (design.FilterDesign).", "",
         "Reasons, from the tables above:", "",
         "- The replica Gm-setting loops (gmloop, mi) hold the delay swing over the corners (no swing failure) but set "
         "every pair's overdrive through the common mode: at the cold corners it fell and HD3 with it (gmloop "
         f"{_fmt(worst(data['gmloop'])['hd3'])} dBc, mi {_fmt(worst(data['mi'])['hd3'])} dBc worst), and the "
         "undegenerated moderate-inversion pairs of mi failed ripple at every corner and enable at most." if
         "gmloop" in data and "mi" in data else "",
         "- Building every pair from one unit device removed the corner dependence of the bandpass gain (cell A "
         "table above), which was the ripple and band-edge failure of the milestone-3 cell: ripple and band edge "
         f"now fail at {fails['ripple']} and {fails['band_edge']} stress conditions" +
         (f" against {m3['ripple']} and {m3['band_edge']}." if m3 else "."),
         "- Half the g12 feedforward replica (its mirror doubled) gives back its current; the static loads' "
         "bias replica at three times the current brings the enable time under the limit at the cold corners "
         "(the loads' gates, tens of pF, slewed from the single replica's current).",
         "- A judgment, not the lowest count: units fails fewer stress pairs; what lean2 adds is ripple and band "
         "edge at two draws just over the limit and one more HD3 and linearity draw, against the enable row at "
         "every corner and less current. units with only the faster static-load bias was not run.", "",
         f"What {chosen} still fails on the stress set, worst figure over the corners (and over the draws), and the "
         "measured cause:", ""]
    body = []
    why = {
        "noise": _noise_cause(e.get("noise_breakdown", {})),
        "hd3": "overdrive: a constant-gm bias sets Vov ~ 1/mobility, low at the cold corners, where the bandpass "
               "nodes' HD3 reaches -29 to -23 dBc (candidates.hd3_nodes)",
        "active_current": "the same overdrive at the hot, slow corners (I ~ Gm Vov ~ Gm^2 / mobility), raised "
                          "further by the trim for high MIM",
        "ripple": "cell A's output conductance at 85 C and 1.14 V (the PMOS loads near their saturation "
                  "voltage): its bandpass gain falls to about 0.9 (cell A table)",
        "band_edge": "as ripple",
        "linearity": "mismatch of the unit pairs' Gm (Monte Carlo; the unit halves are 0.5 um x 0.5 um)",
        "delay_swing": "-", "psrr": "mismatch", "enable_time": "-", "off_current": "-",
    }
    for row, _ in ROWS:
        if fails[row]:
            r = rows[row]
            body.append([row, str(fails[row]), _fmt(w_m[row]), _fmt(w_d.get(row)), f"{r.kind} {r.limit:g} {r.unit}",
                         why[row]])
    L += _tbl_rows(["row", "failing", "worst corner", "worst draw", "limit", "cause"], body)
    par = e.get("pareto", {})
    if par:
        t = typical(e)
        L += ["", "Noise against current (the Pareto the issue asks for, measured): the same cell with every "
              "transconductance and capacitor scaled by k (candidate name@k), at typical and at the two "
              "noisiest stress corners:", ""]
        hd = ["k", "typical uA", "typical uVrms"]
        pts = [("1", {"typical": {"active_current": t["active_current"], "noise": t["noise"]},
                      "corners": {r["key"]: r for r in e["matrix"]}})] + sorted(par.items())
        cs = sorted(next(iter(par.values())).get("corners", {}))
        hd += [f"{c} uA / uVrms" for c in cs]
        body = []
        for k, pt in pts:
            body.append([k, _fmt(pt["typical"]["active_current"], 4), _fmt(pt["typical"]["noise"])] +
                        [f"{_fmt(pt['corners'][c]['active_current'], 4)} / {_fmt(pt['corners'][c]['noise'])}" for c in cs])
        L += _tbl_rows(hd, body)
        lim = rows["noise"].limit
        L += ["", f"Noise power falls only as 1/k while the current rises as k: at k = 1.3 the typical part is still "
              f"above {lim:g} uVrms and draws more than {rows['active_current'].limit:g} uA, and the hot corners are "
              "about 20 % noisier again (kT and the cells' excess). The brief's noise at every corner would need about "
              "(worst corner noise / limit)^2 times the capacitance and pair current: this cell cannot meet the noise "
              "row within the current row. Unit devices smaller than k = 1 are below the kit's minimum width."]
    return L


def _noise_cause(b: dict) -> str:
    """The typical noise power by source, from candidates.noise_breakdown."""
    if not b:
        return "the cells' white floor; see the Pareto below"

    def share(pred) -> float:
        return 100 * sum(v for k, v in b.items() if k != "total_uvrms" and pred(k))
    return (f"at typical: input pairs {share(lambda k: 'input pairs, thermal' in k):.0f} % of the power (thermal), "
            f"loads and mirrors {share(lambda k: 'loads' in k and 'thermal' in k):.0f} %, flicker "
            f"{share(lambda k: 'flicker' in k):.0f} %, the rest {share(lambda k: 'other' in k or 'resistors' in k):.0f} %; "
            f"the summers (cells C) {share(lambda k: k.startswith('C ')):.0f} %; see the Pareto below")


def _tbl_rows(head: list[str], rows_: list[list[str]]) -> list[str]:
    return ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)] + ["| " + " | ".join(r) + " |" for r in rows_]
