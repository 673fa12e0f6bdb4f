"""The datasheet, generated from the measured results: nothing in it is typed by hand.

The judged view is the extracted netlist of the delivered GDS (as a CACE datasheet's rcx netlist
source): its sign-off (build/extracted, figures in build/results with the layout's area) gives the
specification table's min, typ, max, margin and verdict, through the check. The schematic's sign-off
(build/signoff, figures in build/schematic) stands beside it. Also read: the typical run (build/sim/tt)
and the untrimmed figures (build/untrimmed). Writes docs/datasheet.md with its plots in
docs/datasheet/.  A source that has not been built yet is named in the datasheet as missing, never
filled in.
"""

from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from .. import measure, specification
from ..benches import ngspice
from ..design import synthesis
from ..signoff import check, run

PIN_ROLE = {
    "inp": "differential input, + (common mode at vcm)",
    "inn": "differential input, -",
    "outp": "differential output, +",
    "outn": "differential output, -",
    "vdd": "supply, 1.2 V nominal",
    "vss": "ground",
    "en": "enable, active high (CMOS level); low: every current path off",
    "vcm": "output: the common mode the driver of inp/inn must use (from the bias replica)",
}


def _load(path: Path):
    return json.loads(path.read_text()) if path.exists() else None


def _save(plt, fig, out_dir: Path, name: str) -> str:
    """Save a plot as out_dir/<name>.png; returns the file name."""
    out_dir.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(out_dir / f"{name}.png", dpi=90)
    plt.close(fig)
    return f"{name}.png"


def _plots(out_dir: Path, build: Path, parts: dict) -> dict[str, str]:
    """Small plots; returns name -> file name (relative to the datasheet)."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = specification.target()
    made = {}
    tt = build / "sim" / "tt"
    if (tt / "ac.dat").exists():
        f, h = ngspice.read_complex(tt / "ac.dat")
        hi = synthesis().H(1j * f / t["f_norm_hz"])
        band = f <= 2 * t["band_hi_hz"]
        fig, ax = plt.subplots(1, 2, figsize=(8, 3))
        ax[0].plot(f[band] / 1e6, measure.group_delay(f, h)[band] * 1e9, label="transistor level, tt")
        ax[0].plot(f[band] / 1e6, measure.group_delay(f, hi)[band] * 1e9, "--", label="synthesized H(s)")
        ax[0].axvline(t["band_hi_hz"] / 1e6, color="grey", lw=0.5)
        ax[0].set(xlabel="MHz", ylabel="group delay, ns")
        ax[0].legend(fontsize=7)
        ax[1].plot(f[band] / 1e6, 20 * np.log10(np.abs(h[band])))
        ax[1].axvline(t["band_hi_hz"] / 1e6, color="grey", lw=0.5)
        ax[1].set(xlabel="MHz", ylabel="|H|, dB")
        made["delay_magnitude"] = _save(plt, fig, out_dir, "delay_magnitude")
    if (tt / "noise" / "noise.dat").exists():
        d = ngspice.read_table(tt / "noise" / "noise.dat")
        fig, ax = plt.subplots(figsize=(4, 3))
        ax.loglog(d[:, 0], d[:, 1] * 1e9)
        ax.set(xlabel="Hz", ylabel="output noise, nV/rtHz")
        made["noise"] = _save(plt, fig, out_dir, "noise")
    if (tt / "enable" / "tran.dat").exists():
        from ..benches import suite

        d = ngspice.read_table(tt / "enable" / "tran.dat")
        fig, ax = plt.subplots(figsize=(6, 2.6))
        ax.plot(d[:, 0] * 1e6, d[:, 1] * 1e3, lw=0.6, label="output")
        ax.plot(d[:, 0] * 1e6, d[:, 2] * 1e3, lw=0.6, label="input")
        ax.axvline(suite.EN_AT * 1e6, color="grey", lw=0.5)
        ax.set(xlabel="us (enable edge at the grey line)", ylabel="mV, differential")
        ax.legend(fontsize=7)
        made["startup"] = _save(plt, fig, out_dir, "startup")
    mc = parts.get("mc")
    if mc:
        rows = specification.rows()
        fig, ax = plt.subplots(1, 2, figsize=(8, 2.6))
        for a, (row, key) in zip(ax, (("delay_swing", "swing_pct"), ("linearity", "linearity_pct"))):
            v = [r[key] for r in mc if r.get(key) is not None]
            vu = [r[key] for r in parts.get("mc_untrimmed", []) if r.get(key) is not None]
            a.hist(v, bins=12, alpha=0.8, label="trimmed")
            if vu:
                a.hist(vu, bins=12, alpha=0.4, label="untrimmed")
            a.axvline(rows[row].limit, color="red", lw=1)
            a.set(xlabel=f"{rows[row].parameter[:40]} ({rows[row].unit})", ylabel="draws")
            a.legend(fontsize=7)
        made["mc_spread"] = _save(plt, fig, out_dir, "mc_spread")
    return made


def _stats(results: list[dict], key: str) -> tuple[float, float] | None:
    v = [r[key] for r in results if r.get(key) is not None]
    return (min(v), max(v)) if v else None


def _g(x) -> str:
    return "-" if x is None else f"{x:.4g}"


def render(build: Path | None = None, out: Path | None = None) -> str:
    from ..cells import top

    build = build or ngspice.BUILD
    out = out or specification.REPO / "docs" / "datasheet.md"
    spec = specification.load()
    rows = spec["rows"]
    parts = {p: _load(build / "signoff" / f"{p}.json") for p in ("matrix", "mc", "matrix_untrimmed", "mc_untrimmed")}
    parts = {k: v for k, v in parts.items() if v}
    ext = {p: _load(build / "extracted" / f"{p}.json") for p in ("matrix", "mc", "matrix_untrimmed", "mc_untrimmed")}
    ext = {k: v for k, v in ext.items() if v}
    timing = {**(_load(build / "ci" / "timing.json") or {}), **(_load(build / "signoff" / "timing.json") or {}),
              **(_load(build / "extracted" / "timing.json") or {})}
    verdicts, _ = check.judge(check.gather(build / "results"), rows)
    plots = _plots(out.parent / "datasheet", build, ext or parts)

    L = ["# obtau datasheet (draft, generated)", "",
         f"{spec['block']['function']}, {spec['block']['process']}. Generated by `make datasheet` from the "
         f"measured results under build/; every figure below is a measurement. The judged view is the extracted "
         f"netlist of the delivered GDS ({run.EXTRACTED}); the schematic's figures (with the layout's routing "
         "estimated on the delay nodes and the section outputs) stand beside them.", ""]
    missing = [n for n, p in (("typical run (make sim-tt)", build / check.SCHEMATIC / "ac_tt_schematic.json"),
                              ("extracted netlist: typical and matrix (make signoff)", build / "extracted" / "matrix.json"),
                              ("extracted netlist: Monte Carlo (make signoff)", build / "extracted" / "mc.json"),
                              ("schematic: matrix (make signoff)", build / "signoff" / "matrix.json"),
                              ("schematic: Monte Carlo (make signoff)", build / "signoff" / "mc.json")) if not p.exists()]
    if missing:
        L += ["**Not built when this was generated:** " + "; ".join(missing) + ".", ""]
    L += ["## Function", "",
          "A fourth-order all-pass whose group delay falls linearly with frequency from DC to "
          f"{spec['target']['band_hi_hz'] / 1e6:g} MHz (synthesis: docs/synthesis_report.md), built as two "
          "cascaded Gm-C all-pass sections (H = 1 - 2 BP each) of fully differential transconductors with "
          "common-mode feedback, with its own constant-gm bias, enable and a 4-bit trim.", "",
          "## Pins", "", "| pin | role |", "|---|---|"]
    for p in top.PINS:
        role = PIN_ROLE.get(p) or (f"trim bit {p[4:]} (CMOS level; trim0 is the LSB), static" if p.startswith("trim")
                                   else "")
        L.append(f"| {p} | {role} |")
    from ..signoff import corners as cn

    cover = (f"The extracted netlist's sign-off covers {len(ext.get('matrix', []))} of the {len(cn.matrix()) + 1} "
             f"conditions (typical and the matrix) and {len(ext.get('mc', []))} of the {spec['montecarlo']['runs']} "
             f"draws; the schematic's, {len(parts.get('matrix', []))} matrix conditions and "
             f"{len(parts.get('mc', []))} draws (and typical, make sim-tt).")
    L += ["", "## Specification", "", cover, "",
          "Limits from specification/obtau.toml. Min and max are over typical, the sign-off matrix "
          "(FET x resistor x MIM corners at the supply and temperature extremes) and the fixed-seed Monte Carlo, "
          "each part trimmed by the production test; typical is tt, 1.2 V, 27 C. The verdict and margin are the "
          "extracted netlist's (`obtau check`); the schematic's min, typ and max are beside them.", "",
          "| parameter | unit | brief | in force | min | typ | max | worst at | margin | result | schematic min | "
          "schematic typ | schematic max |",
          "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    figs = check.gather(build / "results")
    sch = check.gather(build / check.SCHEMATIC)
    sch_v = {v.row.id: v for v in check.judge(sch, rows)[0]}
    for v in verdicts:
        r = v.row
        vals = [f["value"] for f in figs if f["row"] == r.id and abs(f["value"]) < 1e8]
        svals = [f["value"] for f in sch if f["row"] == r.id and abs(f["value"]) < 1e8]
        sym = {"max": "<=", "min": ">=", "nominal": "="}[r.kind]
        res = "not measured" if not v.measured else ("pass" if v.ok else "**FAIL**")
        L.append(f"| {r.parameter} | {r.unit} | {sym} {r.brief:g} | {sym} {r.limit:g}{' *' if r.revised else ''} | "
                 f"{_g(min(vals) if vals else None)} | {_g(v.typical)} | {_g(max(vals) if vals else None)} | "
                 f"{v.worst_at or '-'} | {_g(v.margin)} | {res} | {_g(min(svals) if svals else None)} | "
                 f"{_g(sch_v[r.id].typical)} | {_g(max(svals) if svals else None)} |")
    for r in rows.values():
        if r.revised:
            L += ["", f"\\* {r.parameter}: limit revised from {r.brief:g} to {r.limit:g} {r.unit}. {r.reason}"]
    L += ["", "## Trimmed and untrimmed", "",
          "| figure | view | part | trimmed min..max | untrimmed min..max |", "|---|---|---|---|---|"]
    for view, pts in (("extracted", ext), ("schematic", parts)):
        for part in ("matrix", "mc"):
            for key, name in (("swing_pct", "delay swing, % of ideal"), ("linearity_pct", "linearity, % of swing"),
                              ("ripple_db", "ripple, dB")):
                a, b = _stats(pts.get(part, []), key), _stats(pts.get(part + "_untrimmed", []), key)
                if a or b:
                    fmt = lambda s: "-" if not s else f"{s[0]:.4g} .. {s[1]:.4g}"  # noqa: E731
                    L.append(f"| {name} | {view} | {'corner matrix' if part == 'matrix' else 'Monte Carlo'} | "
                             f"{fmt(a)} | {fmt(b)} |")
    from ..signoff import trim

    codes = sorted({("/".join(r["key"].split("/")[:3]), r["code"]) for r in ext.get("matrix", [])})
    gp = trim.golden_path(build)
    golden = []
    if gp.exists():
        g = json.loads(gp.read_text())
        golden = [f"Golden phase at {g['f_hz'] / 1e6:g} MHz: {math.degrees(g['phase_rad']):.1f} deg "
                  f"(the synthesized H(s): {math.degrees(g['ideal_phase_rad']):.1f} deg; the difference is the "
                  f"near-constant delay, mostly of the section outputs' poles, "
                  f"{(g['ideal_phase_rad'] - g['phase_rad']) / (2 * math.pi * g['f_hz']) * 1e9:.1f} ns). "
                  f"The design's integrating capacitors are {g['c_scale']:.4f} of the synthesized values so that the "
                  f"typical part has the synthesized delay shape at code {top.TRIM_MID} (time-scale centring, "
                  f"`benches/ac.py`).", ""]
    L += ["", "## Trim", "", "The production test: " + trim.PROCEDURE, ""] + golden + [
          "Codes it chose per process corner (FET/resistor/MIM) on the extracted netlist: "
          + (", ".join(f"{k} {c}" for k, c in codes) or "-") + "."]
    L += ["", "## Plots", ""]
    for name, cap in (("delay_magnitude", "Group delay against the synthesized ideal, and magnitude (typical)"),
                      ("noise", "Output noise density (typical)"),
                      ("mc_spread", "Monte Carlo spread of delay swing and linearity (limit in red)"),
                      ("startup", "Start-up: a 2 MHz tone through the filter from the enable edge (typical)")):
        if name in plots:
            L += [f"![{cap}](datasheet/{plots[name]})", "", f"*{cap}.*", ""]
    if timing:
        L += ["## Run times on this machine", "", "| run | wall time |", "|---|---|"]
        L += [f"| {k} | {v:.0f} s |" for k, v in timing.items()]
        L.append("")
    L += _speed_section(build)
    L += _layout_section(build, out.parent / "datasheet")
    L += _postlayout_section(build, parts)
    L += _model_section(build)
    L += _chirp_section(build, out.parent / "datasheet", parts, ext)
    L += ["## How to instantiate", "",
          "- Schematic netlist: `make sim-tt` writes build/sim/tt/obtau.spice (the block), and obtau_est.spice (the same with the layout's back-annotated routing capacitance as bench-side estimates; the corners run on it) and obtau_mc.spice (the same again with every multiplied device written as its drawn copies, one mismatch draw each; the Monte Carlo runs on it), subcircuit `obtau` with the pins in "
          "the order of the table above; include it after the kit library (`.lib .../sky130.lib.spice tt`).",
          f"- Extracted netlist: `make layout` writes build/layout/obtau/{run.EXTRACTED} (parasitic R and C with "
          "coupling; the judged view) and obtau.pex.spice (capacitance only), same subcircuit and pins.",
          "- xschem: place views/obtau.sym; it netlists as `x1 <pins> obtau`, so include either netlist above.",
          "- Verilog-A: `openvaf views/obtau.va` gives obtau.osdi; in ngspice `pre_osdi obtau.osdi` in a "
          "`.control` block, then `N1 <pins> obtau_va_model` with `.model obtau_va_model obtau_va` (the wrapper "
          "`obtau.views.verilog_a.wrapper` writes this as a subcircuit `obtau`).",
          "- Layout: build/layout/obtau/obtau.gds and the abstract build/layout/obtau/obtau.lef (pins on metal, "
          "obstructions).", ""]
    text = "\n".join(L)
    out.write_text(text)
    return text


def _speed_section(build: Path) -> list[str]:
    """The old engine against the new, in one run (make speed, build/speed.json), and one condition's profile."""
    sp = _load(build / "speed.json")
    if not sp or "old" not in sp:
        return []
    L = ["## Sign-off speed (make speed)", "",
         f"The same command on this commit's design, {sp['form']} form, over the {sp['subset']} set "
         f"({sp['conditions']} conditions and their draws), {sp['cores']} cores. Old: the schematic alone, one "
         "ngspice process per bench with the kit's spinit (two OpenMP threads a process); new: the schematic and "
         "the extracted netlist with resistance, each condition's benches in two processes of one thread "
         "(the extracted netlist on KLU).", "",
         "| run | wall | ngspice CPU | Python CPU |", "|---|---|---|---|"]
    for k, name in (("old", "old: schematic"), ("new_schematic", "new: schematic"), ("new_extracted", "new: extracted")):
        r = sp[k]
        L.append(f"| {name} | {r['wall_s']:.0f} s | {r['ngspice_cpu_s']:.0f} s | {r['python_cpu_s']:.0f} s |")
    L += ["", f"Old over new: {sp['ratio_schematic']:.2f} for the schematic alone, {sp['ratio_both']:.2f} for the "
          f"schematic and the extracted netlist together. The old and new schematic figures are identical: "
          f"{all(sp['identical'].values())}.", ""]
    prof = sp.get("profile") or {}
    if prof:
        tot = sum(v["process_wall_s"] for v in prof.values())
        part = {k: sum((v.get(k) or 0) for v in prof.values()) for k in
                ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time", "Total analysis time")}
        L += [f"Where one condition's time goes (typical, each bench alone, ngspice's accounting): {tot:.1f} s in all; "
              + ", ".join(f"{k.lower().replace(' time', '')} {v:.1f} s ({100 * v / tot:.0f} %)" for k, v in part.items())
              + ". The transients (HD3, enable, chirp) are "
              + f"{100 * sum(prof[k]['process_wall_s'] for k in prof if k in ('hd3', 'enable', 'chirp')) / tot:.0f} % of it.",
              ""]
    return L


def _layout_section(build: Path, img_dir: Path) -> list[str]:
    summ = _load(build / "layout" / "obtau" / "summary.json")
    if not summ:
        return ["## Layout", "", "Not built when this was generated (`make layout`).", ""]
    f = summ.get("checked_file")
    if f:
        name = Path(f["path"]).name
        try:
            name = str(Path(f["path"]).relative_to(build.parent))
        except ValueError:
            pass
        what = (f"Sign-off of the delivered file `{name}` ({f['bytes']} bytes, SHA-256 `{f['sha256'][:16]}...`), "
                "written by Magic in a session of its own and read back from disk by every check below "
                "(`make layout`, build/layout/obtau/summary.json).")
    else:
        what = "Sign-off of the drawn top cell (`make layout`, build/layout/obtau/summary.json); the file checked is not recorded."
    L = ["## Layout", "", what, "", "| item | result |", "|---|---|"]
    bb = summ.get("bbox_um")
    L.append(f"| area | {summ['area_mm2']:.4g} mm2"
             + (f" ({bb[2] - bb[0]:.1f} x {bb[3] - bb[1]:.1f} um)" if bb else "") + " |")
    if "floorplan" in summ:
        L.append(f"| floorplan | row width {summ['floorplan']['row_w']:g} um, two stacks and a metal4 spine |")
    L.append(f"| Magic drc(full) on the GDS | {summ['magic_drc']['count']} errors |")
    if "klayout_drc" in summ:
        k = summ["klayout_drc"]
        L.append(f"| KLayout sky130A_mr.drc ({', '.join(k['sections'])}) on the GDS | {k['count']} errors |")
    if "lvs" in summ:
        v = summ["lvs"]
        L.append(f"| Netgen LVS (pins and properties) of the GDS's extraction | {'clean' if v['clean'] else 'NOT clean'}: "
                 f"{v['final'].strip()}; property errors: {'none' if not v['property_errors'] else v['property_errors']}; "
                 f"dummies {v['dummies_removed']} of {v['dummies_drawn']} |")
    if "parasitics" in summ:
        p = summ["parasitics"]
        L.append(f"| extraction of the GDS | {p['caps']} non-zero capacitors, {p['cap_total_fF']:.0f} fF "
                 "(coupling included; no resistance)"
                 + (f"; {p['zero_valued_caps']} zero-valued not counted" if "zero_valued_caps" in p else "") + " |")
        if p.get("delay_nodes_fF"):
            L.append("| total capacitance on the delay nodes | "
                     + ", ".join(f"{n} {c:.0f} fF" for n, c in p["delay_nodes_fF"].items()) + " |")
    if "layer_census" in summ:
        c = summ["layer_census"]
        short = {r["what"].split(" (")[0]: r for r in c["rows"]}
        keys = ["URPM 79/20 polygons", "HVNTM 125/20 polygons", "LVTN 125/44 polygons", "NPC 95/20 polygons",
                "CAPM 89/44 polygons", "MOS gates"]
        L.append(f"| layer census of the GDS | {'ok' if c['ok'] else 'FAILED'}: "
                 + ", ".join(f"{k.replace(' polygons', '')} {short[k]['measured']}/{short[k]['expected']}"
                             for k in keys if k in short) + " (measured/implied by the devices) |")
    if "layout_check" in summ:
        c = summ["layout_check"]
        L.append("| layout check of the GDS (guard rings, shield coverage and ties, input-pair dummies and "
                 f"centroids, MIM units per net) | {'ok' if c['ok'] else c['problems']} |")
    L.append("| abstract | views/obtau.lef (Magic `lef write -hide`, committed; `make layout` refreshes it) |")
    png = build / "layout" / "obtau" / "obtau.png"
    if png.exists():
        import shutil

        img_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(png, img_dir / "layout.png")
        L += ["", "![layout](datasheet/layout.png)", "", "*The layout (generated, from the GDS file).*"]
    return L + [""]


def _postlayout_section(build: Path, parts: dict) -> list[str]:
    """Condition by condition at typical and the CI corners: the extracted sign-off's (make signoff), else
    the CI subset's (make postlayout)."""
    from ..signoff import corners

    keys = [corners.typical().name] + [c.name for c in corners.ci_corners()]
    full = _load(build / "extracted" / "matrix.json")
    pex = [r for r in (full or _load(build / "pex" / "matrix.json") or []) if r["key"] in keys]
    if not pex:
        return ["## Schematic and extracted", "", "Not measured when this was generated (`make signoff`).", ""]
    sch = {r["key"]: r for r in parts.get("matrix", [])}
    typ = _load(build / check.SCHEMATIC / "ac_tt_schematic.json")
    if typ:
        t = {f["row"]: f["value"] for f in typ["figures"]}
        sch.setdefault(keys[0], {k: t.get(row) for row, k in run.ROWS})
    L = ["## Schematic and extracted", "",
         f"The same benches on the schematic and on the extracted netlist ({run.EXTRACTED}), each trimmed by the "
         f"production test, at typical and the CI corners ({'make signoff' if full else 'make postlayout, short form'}).",
         "", "| condition | figure | schematic | extracted |", "|---|---|---|---|"]
    for r in pex:
        s = sch.get(r["key"], {})
        for row, k in run.ROWS:
            L.append(f"| {r['key']} | {row} | {_g(s.get(k))} | {_g(r.get(k))} |")
    return L + [""]


def _model_section(build: Path) -> list[str]:
    m = _load(build / "views" / "model_check.json")
    if not m:
        return ["## Verilog-A model", "", "Not checked when this was generated (`make views`).", ""]
    return ["## Verilog-A model", "",
            f"views/obtau.va, fitted to the {m['reference']} netlist at typical: group delay within "
            f"{m['delay_error_pct']:.2f} % over DC to 10 MHz, DC gain {m['gain_model']:.4f} against "
            f"{m['gain_ref']:.4f}, enable-to-settled {m['settle_model_us']:.2f} us against "
            f"{m['settle_ref_us']:.2f} us. The same enable transient takes {m['tran_model_s']:.2f} s on the model "
            f"and {m['tran_ref_s']:.2f} s on the netlist ({m['speedup']:.0f}x).", ""]


# ------------------------------------------------------------------------------------------------
# Chirp compression (benches/chirp.py): the block's purpose, reported beside the specification


def _chirp_plot(build: Path, img_dir: Path) -> str | None:
    """Input chirp and output of each view at typical (make chirp's records), up and down sweeps."""
    from ..benches import chirp

    folders = {"ideal H(s) (behavioural, bench-side)": build / "chirp" / "ideal" / "chirp",
               "schematic": build / "chirp" / "schematic" / "chirp",
               "extracted": build / "chirp" / "extracted" / "chirp",
               "Verilog-A": build / "chirp" / "va" / "chirp"}
    recs = {k: chirp.record(f) for k, f in folders.items() if (f / "chirp.dat").exists()}
    if not recs:
        return None
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    s = chirp.stimulus()
    fig, ax = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    style = {"ideal H(s) (behavioural, bench-side)": dict(color="k", ls="--", lw=1.0),
             "schematic": dict(color="C0", lw=1.0), "extracted": dict(color="C3", lw=1.0),
             "Verilog-A": dict(color="C2", lw=0.7, ls=":")}
    for a, sweep, what in zip(ax, chirp.SWEEPS, ("up-chirp: compressed", "down-chirp: dispersed")):
        t0 = s.start(sweep)
        first = True
        for name, (t, vin, vout) in recs.items():
            sel = (t >= t0) & (t < t0 + s.window)
            tt = (t[sel] - t0) * 1e9
            if first:
                a.plot(tt, vin[sel] * 1e3, color="grey", lw=0.8, label="input chirp")
                first = False
            pre = (t >= 0.5 * s.lead) & (t < s.lead)
            y = vout - vout[pre].mean()
            a.plot(tt, y[sel] * 1e3, label=name, **style[name])
            a.plot(tt, chirp.envelope(y[sel]) * 1e3, alpha=0.35, **{**style[name], "lw": 0.6})
        a.set(ylabel="mV, differential", title=what)
        a.title.set_fontsize(9)
        a.legend(fontsize=7, ncol=2)
    ax[1].set(xlabel="ns after the chirp's start (thin: the analytic-signal envelope)")
    return _save(plt, fig, img_dir, "chirp")


def _chirp_section(build: Path, img_dir: Path, parts: dict, ext: dict) -> list[str]:
    from ..benches import chirp

    s = chirp.stimulus()
    L = ["## Chirp compression", "",
         f"The block's purpose (benches/chirp.py, templates/chirp.spice): a linear chirp whose frequency sweeps "
         f"DC to {s.band / 1e6:g} MHz in {s.duration * 1e9:.1f} ns (the synthesized delay swing over the band), "
         f"{s.amplitude * 1e3:.0f} mV differential peak, cosine-tapered over {chirp.TAPER:.0%} of its length at each "
         "end. The up-chirp (DC first) is compressed by the falling delay, the down-chirp dispersed. Figures from "
         "the envelope of the differential output (the magnitude of its analytic signal, by FFT): compression gain "
         "(output envelope peak over the input's), -3 dB width, peak sidelobe level (highest envelope outside the "
         "main lobe) and the peak's time after the chirp's start. These are characterisation figures, reported and "
         "not judged by the specification.", ""]
    typ = _load(build / "chirp" / "typical.json")
    names = {"ideal_fft": "ideal H(s), FFT (bench-side estimate)", "ideal": "ideal, behavioural Gm-C (bench-side)",
             "schematic": "schematic", "extracted": "extracted", "verilog_a": "Verilog-A"}
    figs = [("gain_db", "compression gain, dB"), ("width_ns", "-3 dB width, ns"),
            ("psl_db", "peak sidelobe, dB"), ("tpeak_ns", "peak time, ns")]
    if typ:
        views = [v for v in names if v in typ["views"] and not typ["views"][v].get("failed")]
        L += [f"At typical ({typ['form']} form, `make chirp`), each netlist trimmed by the production test:", "",
              "| sweep | figure | " + " | ".join(names[v] for v in views) + " |",
              "|---|---|" + "---|" * len(views),
              "| | trim code | " + " | ".join(str(typ["views"][v].get("code") or "-") for v in views) + " |"]
        for sweep in chirp.SWEEPS:
            for k, name in figs + [("input_width_ns", "input's -3 dB width, ns")]:
                L.append(f"| {sweep} | {name} | "
                         + " | ".join(_g(typ["views"][v].get(f"chirp_{sweep}_{k}")) for v in views) + " |")
        for m in typ.get("missing", []):
            L.append(f"\nNot measured: {m}.")
        L.append("")
    else:
        L += ["The four views at typical: not measured when this was generated (`make chirp`).", ""]
    png = _chirp_plot(build, img_dir)
    if png:
        cap = "Input chirp and output at typical, ideal against schematic against extracted (and Verilog-A)"
        L += [f"![{cap}](datasheet/{png})", "", f"*{cap}.*", ""]
    # min / typ / max over the matrix and the draws (whatever has been measured)
    ideal = _load(build / "signoff" / "chirp_ideal.json") or chirp.ideal_figures("full")
    sources = [("extracted: typical and matrix", ext.get("matrix")), ("extracted: Monte Carlo", ext.get("mc")),
               ("schematic: matrix", parts.get("matrix")), ("schematic: Monte Carlo", parts.get("mc")),
               ("CI subset: corners", _load(build / "ci" / "matrix.json")),
               ("CI subset: draws", _load(build / "ci" / "mc.json")),
               ("post-layout (typical and CI corners)", _load(build / "pex" / "matrix.json"))]
    typv = (typ or {}).get("views", {}).get("schematic", {})
    rows, unmeasured = [], []
    for name, res in sources:
        have = [r for r in (res or []) if any(r.get(k) is not None for k in chirp.KEYS)]
        if not have:
            unmeasured.append(name)
            continue
        for sweep in chirp.SWEEPS:
            for k, fname in figs:
                key = f"chirp_{sweep}_{k}"
                v = [r[key] for r in have if r.get(key) is not None]
                if not v:
                    continue
                rows.append(f"| {name} ({len(have)}) | {sweep} | {fname} | {_g(min(v))} | {_g(typv.get(key))} | "
                            f"{_g(max(v))} | {_g(ideal.get(key))} |")
    L += ["Over the conditions and draws measured, each part trimmed (typ: the schematic at typical; ideal: "
          "H(s) on the same stimulus, bench-side estimate):", ""]
    if rows:
        L += ["| measured over (points) | sweep | figure | min | typ | max | ideal |", "|---|---|---|---|---|---|---|"]
        L += rows
    L += ["", "Not measured when this was generated: " + ("; ".join(unmeasured) if unmeasured else "nothing") + ".", ""]
    tb = chirp.extracted_tb(build)
    if tb:
        L += [f"Time-bandwidth product: the extracted netlist's measured delay swing {tb['swing_ns']:.1f} ns over "
              f"DC to {tb['band_mhz']:g} MHz ({tb['from']}) gives {tb['tb']:.2f}, {tb['tb_per_pole']:.3f} per pole "
              f"({tb['order']} poles). A chirp compresses by about the square root of its time-bandwidth product, "
              "so one block barely compresses (the gain above); a larger product takes more poles or cascaded "
              "blocks.", ""]
    else:
        L += ["Time-bandwidth product per pole: not measured when this was generated (needs the extracted "
              "netlist's AC bench at typical, `make postlayout`).", ""]
    return L
