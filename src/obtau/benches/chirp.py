"""The chirp bench: the block's purpose, compressing a linear chirp with its falling group delay.

The stimulus is derived from the synthesis: a linear chirp whose instantaneous frequency sweeps the band
(DC to band_hi_hz) in a time equal to the synthesized delay swing over the band, so that the low
frequencies, sent first, are delayed by just as much more as they lead: the up-chirp comes out
compressed. The down-chirp (band edge first) is dispersed instead, to twice its length. Both run in one
transient, the up-chirp first, each in a window long enough for the response to die out
(`Stimulus.window`). The chirp's amplitude is cosine-tapered over TAPER of its length at each end:
with a rectangular envelope the steps at its ends make the analytic-signal envelope singular.

The envelope of a record is the magnitude of its analytic signal, taken by numpy FFT (the record's
segment zero-padded to four times its length, negative frequencies removed, positive ones doubled),
after the output's differential offset (its mean before the first chirp) is subtracted. For each sweep:

* gain_db: the output envelope's peak over the input envelope's peak (the compression gain), dB;
* width_ns: the output envelope's -3 dB width around its peak (crossings interpolated), ns;
* psl_db: the peak sidelobe level: the highest envelope value outside the main lobe (the lobe ends at the
  first minimum of the envelope on each side of the peak) against the peak, dB (None: no sidelobe in
  the window);
* tpeak_ns: the time of the envelope peak after the chirp's start (parabolic interpolation), ns.

Views, on the same stimulus: the ideal H(s) (a bench-side estimate: the behavioural Gm-C filter with
ideal transconductors in ngspice, `ideal_filter`, and the exact response of H(s) to the recorded
stimulus by FFT), the schematic (obtau_est.spice), the extracted netlist (obtau.rc.spice, with resistance) and the
Verilog-A model (views/obtau.va compiled by OpenVAF). `python -m obtau.benches.chirp --form full`
(`make chirp`) runs the four at typical, each trimmed by the production test, and writes
build/chirp/typical.json.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import measure, specification
from ..design import synthesis
from . import ngspice

FORMS = {"short": 0.5e-9, "full": 0.1e-9}  # s, the time step (and largest internal step) of each form
TAPER = 0.1  # fraction of the chirp's length cosine-tapered at each end
SETTLE_TC = 8  # time constants of the slowest pole of H(s) after the last frequency's arrival
SWEEPS = ("up", "down")  # up: compressed; down: dispersed
FIGURES = ("gain_db", "width_ns", "psl_db", "tpeak_ns")
KEYS = tuple(f"chirp_{s}_{f}" for s in SWEEPS for f in FIGURES)  # the keys in the sign-off's results


@dataclass(frozen=True)
class Stimulus:
    duration: float  # s, the synthesized delay swing over the band
    band: float  # Hz, the top of the sweep (the bottom is DC)
    amplitude: float  # V, differential peak
    lead: float  # s, before the up-chirp starts
    window: float  # s, each chirp's record: its length, the largest delay and the settling
    taper: float = TAPER

    @property
    def t_up(self) -> float:
        return self.lead

    @property
    def t_down(self) -> float:
        return self.lead + self.window

    @property
    def tstop(self) -> float:
        return self.lead + 2 * self.window

    def start(self, sweep: str) -> float:
        return self.t_up if sweep == "up" else self.t_down

    @property
    def rate(self) -> float:
        """Hz/s, the sweep rate."""
        return self.band / self.duration


def ideal_delay(points: int = 4001) -> tuple[np.ndarray, np.ndarray]:
    """The synthesized H(s)'s group delay over the band: (f, tau)."""
    t = specification.target()
    f = np.linspace(t["band_hi_hz"] / (points - 1) * 0.5, t["band_hi_hz"], points)
    return f, measure.group_delay(f, synthesis().H(1j * f / t["f_norm_hz"]))


def stimulus() -> Stimulus:
    """The chirp derived from the synthesis: its length is the delay swing over the band; each record
    lasts the chirp, the largest delay and SETTLE_TC time constants of the slowest pole."""
    t = specification.target()
    s = specification.load()["signal"]
    _, tau = ideal_delay()
    w0 = 2 * math.pi * t["f_norm_hz"]
    slowest = 1 / (min(abs(r.real) for r in synthesis().roots) * w0)
    duration = measure.delay_swing(tau)
    window = duration + float(np.max(tau)) + SETTLE_TC * slowest
    return Stimulus(duration=duration, band=t["band_hi_hz"] - t["band_lo_hz"], amplitude=s["amplitude_vppd"] / 2,
                    lead=round(0.1 * window, 9), window=math.ceil(window * 1e8) / 1e8)


def _phase(s: Stimulus, sweep: str, u):
    """The chirp's phase (rad) at u seconds after its start."""
    k = s.rate
    if sweep == "up":
        return math.pi * k * u * u
    return 2 * math.pi * s.band * u - math.pi * k * u * u


def waveform(s: Stimulus, t: np.ndarray) -> np.ndarray:
    """The differential stimulus (V) at times t: what the bench's source writes, in numpy."""
    out = np.zeros_like(t, dtype=float)
    r = s.taper * s.duration
    for sweep in SWEEPS:
        u = t - s.start(sweep)
        on = (u >= 0) & (u <= s.duration)
        w = np.ones_like(u)
        a, b = on & (u < r), on & (u > s.duration - r)
        w[a] = 0.5 - 0.5 * np.cos(np.pi * u[a] / r)
        w[b] = 0.5 - 0.5 * np.cos(np.pi * (s.duration - u[b]) / r)
        out += np.where(on, w * np.sin(_phase(s, sweep, u)), 0.0)
    return s.amplitude * out


def expression(s: Stimulus) -> str:
    """The same stimulus, normalised to a peak of 1, as an ngspice B-source expression of `time`."""
    T, r, k, B = s.duration, s.taper * s.duration, s.rate, s.band
    terms = []
    for sweep in SWEEPS:
        u = f"(time-{s.start(sweep):.9e})"
        ph = (f"{math.pi * k:.12e}*{u}*{u}" if sweep == "up" else
              f"{2 * math.pi * B:.12e}*{u}-{math.pi * k:.12e}*{u}*{u}")
        env = (f"({u}<{r:.9e} ? 0.5-0.5*cos({math.pi / r:.12e}*{u}) : "
               f"({u}>{T - r:.9e} ? 0.5-0.5*cos({math.pi / r:.12e}*({T:.9e}-{u})) : 1))")
        terms.append(f"(({u}>=0 && {u}<={T:.9e}) ? {env}*sin({ph}) : 0)")
    return " + ".join(terms)


def deck(form: str, dut: str, dut_name: str, models: str, vdd: float, temp: float, options: str = "",
         nodeset: str = "", trim: int | None = None, ideal: bool = False) -> str:
    """The chirp deck; `ideal`: the DUT is the bench's behavioural filter (no trim pins)."""
    from ..cells import top

    s = stimulus()
    step = FORMS[form]
    return ngspice.render(
        "chirp.spice", form=form, models=models, dut=dut, dut_name=dut_name, vdd=vdd, temp=temp, options=options,
        nodeset=nodeset, trim_pins="" if ideal else top.trim_pins(),
        trim_sources="" if ideal else top.trim_sources(top.TRIM_MID if trim is None else trim, vdd),
        half=f"{s.amplitude / 2:.6g}", chirp=expression(s), t_up=f"{s.t_up:.4g}", t_down=f"{s.t_down:.4g}",
        duration=f"{s.duration:.4g}", band=f"{s.band:.4g}", taper=f"{s.taper * s.duration:.3g}",
        tstep=f"{step:.4g}", tstop=f"{s.tstop:.6g}", tmax=f"{step:.4g}")


def run(folder: Path, cond, dut: str, dut_name: str, nodeset: str, form: str) -> ngspice.Run:
    """The chirp run of one condition (a suite.Condition) in folder/chirp."""
    from .suite import _up

    sub = folder / "chirp"
    sub.mkdir(parents=True, exist_ok=True)
    dk = deck(form, _up(dut), dut_name, cond.models, cond.vdd, cond.temp, cond.options, nodeset, cond.trim)
    return ngspice.Run(f"{cond.name}/chirp", sub, dk)


def envelope(x: np.ndarray) -> np.ndarray:
    """|analytic signal| of a real record, by FFT (zero-padded to four times its length)."""
    n = len(x)
    m = 1 << int(math.ceil(math.log2(4 * n)))
    X = np.fft.fft(x, m)
    g = np.zeros(m)
    g[0] = 1.0
    g[1:m // 2] = 2.0
    g[m // 2] = 1.0
    return np.abs(np.fft.ifft(X * g))[:n]


def _crossing(t, e, i, j, level) -> float:
    """Time where e crosses level between samples i and j (linear)."""
    if e[j] == e[i]:
        return float(t[j])
    return float(t[i] + (level - e[i]) * (t[j] - t[i]) / (e[j] - e[i]))


def pulse(t: np.ndarray, e: np.ndarray) -> dict:
    """Peak, -3 dB width, peak sidelobe level and peak time of an envelope record e(t)."""
    n = len(e)
    i = int(np.argmax(e))
    pk = float(e[i])
    tp = float(t[i])
    if 0 < i < n - 1:  # parabolic interpolation of the peak
        a, b, c = e[i - 1], e[i], e[i + 1]
        den = a - 2 * b + c
        if den < 0:
            d = 0.5 * (a - c) / den
            tp = float(t[i] + d * (t[1] - t[0]))
            pk = float(b - 0.25 * (a - c) * d)
    lvl = pk / math.sqrt(2)
    lo = i
    while lo > 0 and e[lo - 1] >= lvl:
        lo -= 1
    hi = i
    while hi < n - 1 and e[hi + 1] >= lvl:
        hi += 1
    t_lo = _crossing(t, e, lo - 1, lo, lvl) if lo > 0 else float(t[0])
    t_hi = _crossing(t, e, hi, hi + 1, lvl) if hi < n - 1 else float(t[-1])
    # main lobe: down to the first minimum on each side
    l, r = i, i
    while l > 0 and e[l - 1] <= e[l]:
        l -= 1
    while r < n - 1 and e[r + 1] <= e[r]:
        r += 1
    side = np.concatenate([e[:l], e[r + 1:]])
    psl = float(20 * math.log10(max(float(np.max(side)), 1e-30) / pk)) if len(side) else None
    return {"peak": pk, "tpeak": tp, "width": t_hi - t_lo, "psl_db": psl}


def figures(t: np.ndarray, vin: np.ndarray, vout: np.ndarray, s: Stimulus | None = None) -> dict:
    """The chirp figures of a record (uniform t from 0, differential vin and vout), keyed as KEYS."""
    s = s or stimulus()
    pre = (t >= 0.5 * s.lead) & (t < s.lead)
    vout = vout - (float(np.mean(vout[pre])) if np.any(pre) else 0.0)
    out = {}
    for sweep in SWEEPS:
        t0 = s.start(sweep)
        sel = (t >= t0 - 1e-15) & (t < t0 + s.window)
        ti = t[sel] - t0
        pin, pout = pulse(ti, envelope(vin[sel])), pulse(ti, envelope(vout[sel]))
        out[f"chirp_{sweep}_gain_db"] = 20 * math.log10(pout["peak"] / pin["peak"])
        out[f"chirp_{sweep}_width_ns"] = pout["width"] * 1e9
        out[f"chirp_{sweep}_psl_db"] = pout["psl_db"]
        out[f"chirp_{sweep}_tpeak_ns"] = pout["tpeak"] * 1e9
        out[f"chirp_{sweep}_input_width_ns"] = pin["width"] * 1e9
    return out


def record(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(t, vin, vout) of a chirp run's folder."""
    d = ngspice.read_table(folder / "chirp.dat")
    return d[:, 0], d[:, 3] if d.shape[1] > 3 else d[:, 2], d[:, 1]


def result(r: ngspice.Run) -> dict:
    t, vin, vout = record(r.folder)
    return figures(t, vin, vout)


def ideal_response(t: np.ndarray, vin: np.ndarray) -> np.ndarray:
    """Bench-side estimate: the exact response of the synthesized H(s) to the recorded stimulus, by FFT
    (the record zero-padded to twice its length; it starts and ends at rest)."""
    tg = specification.target()
    n = len(t)
    m = 1 << int(math.ceil(math.log2(2 * n)))
    dt = float(t[1] - t[0])
    f = np.fft.rfftfreq(m, dt)
    return np.fft.irfft(np.fft.rfft(vin, m) * synthesis().H(1j * f / tg["f_norm_hz"]), m)[:n]


def ideal_figures(form: str = "short") -> dict:
    """The ideal H(s)'s chirp figures on the analytic stimulus sampled at the form's step (bench-side
    estimate by FFT, no simulation): what the sign-off's figures are set beside."""
    s = stimulus()
    t = np.arange(0.0, s.tstop, FORMS[form])
    vin = waveform(s, t)
    return figures(t, vin, ideal_response(t, vin), s)


def time_bandwidth(swing_s: float, band_hz: float, order: int | None = None) -> dict:
    """The time-bandwidth product of a delay swing over a band, and per pole."""
    order = order or int(specification.target()["order"])
    tb = swing_s * band_hz
    return {"swing_ns": swing_s * 1e9, "band_mhz": band_hz / 1e6, "tb": tb, "tb_per_pole": tb / order, "order": order}


def extracted_tb(build: Path) -> dict | None:
    """The time-bandwidth product from the extracted netlist's measured delay swing over the band (the
    post-layout AC bench at typical, trimmed: build/pex/trim/<typical>/ac.dat), or None."""
    from ..signoff.corners import typical as typ

    p = build / "pex" / "trim" / typ().tag / "ac.dat"
    if not p.exists():
        return None
    t = specification.target()
    f, h = ngspice.read_complex(p)
    m = measure.summary(f, h, t["band_lo_hz"], t["band_hi_hz"])
    return {**time_bandwidth(m["delay_swing_s"], t["band_hi_hz"] - t["band_lo_hz"]),
            "from": str(p.relative_to(build))}


# ------------------------------------------------------------------------------------------------
# The four views at typical (make chirp)


def _views(build: Path) -> dict[str, Path]:
    return {"schematic": build / "sim" / "tt" / "obtau_est.spice",
            "extracted": build / "layout" / "obtau" / _extracted()}


def _extracted() -> str:
    from ..signoff.run import EXTRACTED  # the judged view's netlist (parasitic R and C)

    return EXTRACTED


def typical(form: str = "full", build: Path | None = None, progress=print) -> dict:
    """The chirp bench at typical on every view that exists, each trimmed by the production test; writes
    build/chirp/typical.json (figures per view, the stimulus, the time-bandwidth product) and leaves each
    view's record in build/chirp/<view>/chirp/chirp.dat for the datasheet's plot."""
    from ..cells import top
    from ..design import FilterDesign, filter_network
    from ..layout import filter as lf
    from ..signoff import trim
    from ..signoff.corners import library
    from ..signoff.corners import typical as typ
    from ..views import verilog_a
    from . import ideal_filter, suite

    build = build or ngspice.BUILD
    saved, ngspice.BUILD = ngspice.BUILD, build
    try:
        c = typ()
        lib = f".include {library(c)}"
        folder = build / "chirp"
        folder.mkdir(parents=True, exist_ok=True)
        runs: dict[str, ngspice.Run] = {}
        info: dict[str, dict] = {}
        missing = []
        # the ideal filter: the bench's behavioural Gm-C cascade (ideal transconductors, bench only)
        idir = folder / "ideal"
        idir.mkdir(parents=True, exist_ok=True)
        (idir / "obtau_ideal.spice").write_text(ideal_filter.netlist(filter_network(FilterDesign())))
        runs["ideal"] = ngspice.Run("ideal chirp", idir / "chirp", deck(
            form, "../obtau_ideal.spice", ideal_filter.SUBCKT, "* ideal bench: no device models", c.vdd, c.temp,
            ideal=True))
        info["ideal"] = {"netlist": "bench-side behavioural Gm-C (benches.ideal_filter)", "code": None}
        nodesets = {"schematic": top.nodeset(), "extracted": lf.pex_nodeset()}
        for view, src in _views(build).items():
            if not src.exists():
                missing.append(f"{view} ({src} not built)")
                continue
            progress(f"[chirp] production trim of the {view} netlist at typical")
            code = trim.choose([c], progress=lambda s: None, src=src, nodeset=nodesets[view])[(c.fet, c.res, c.cap)]
            cond = suite.Condition(f"typical {view}", lib, c.vdd, c.temp, trim=code)
            runs[view] = run(folder / view, cond, str(src.resolve()), top.TOP, nodesets[view], form)
            info[view] = {"netlist": str(src), "code": code}
        # the Verilog-A model, compiled by OpenVAF, trimmed by the same production test
        va = verilog_a.VIEW
        if va.exists():
            osdi = verilog_a.compile_model(va, folder / "va" / "obtau.osdi")
            wrap = folder / "va" / "obtau_va.spice"
            wrap.write_text(verilog_a.wrapper(osdi))
            try:
                code = trim.choose([c], progress=lambda s: None, src=wrap, nodeset="")[(c.fet, c.res, c.cap)]
            except ngspice.SimError as e:
                progress(f"[chirp] Verilog-A production trim failed ({e}); mid code")
                code = top.TRIM_MID
            cond = suite.Condition("typical verilog-a", "* the model needs no kit models", c.vdd, c.temp, trim=code)
            runs["verilog_a"] = run(folder / "va", cond, str(wrap.resolve()), top.TOP, "", form)
            info["verilog_a"] = {"netlist": str(va), "code": code}
        else:
            missing.append(f"verilog_a ({va} not written)")
        progress(f"[chirp] {len(runs)} views, {form} form")
        failed = ngspice.run_many(runs.values(), progress=progress, tolerant=True)
        views: dict[str, dict] = {}
        for view, r in runs.items():
            if r.name in failed:
                views[view] = {**info[view], "failed": True}
                continue
            views[view] = {**info[view], **result(r)}
        # the exact response of H(s) to the ideal run's recorded stimulus (bench-side estimate by FFT)
        if "ideal" in views and not views["ideal"].get("failed"):
            t, vin, _ = record(runs["ideal"].folder)
            views["ideal_fft"] = {"netlist": "bench-side estimate: H(s) applied by FFT to the recorded stimulus",
                                  "code": None, **figures(t, vin, ideal_response(t, vin))}
        s = stimulus()
        _, tau = ideal_delay()
        out = {"form": form, "stimulus": {**s.__dict__, "t_up": s.t_up, "t_down": s.t_down, "tstop": s.tstop},
               "views": views, "missing": missing,
               "tb_synthesized": time_bandwidth(measure.delay_swing(tau), s.band)}
        tbx = extracted_tb(build)
        if tbx:
            out["tb_extracted"] = tbx
        (folder / "typical.json").write_text(json.dumps(out, indent=1))
        return out
    finally:
        ngspice.BUILD = saved


def _load_json(p: Path):
    return json.loads(p.read_text()) if p.exists() else None


def table(res: dict) -> str:
    views = [v for v in ("ideal_fft", "ideal", "schematic", "extracted", "verilog_a") if v in res["views"]]
    keys = [k for k in KEYS] + [f"chirp_{s}_input_width_ns" for s in SWEEPS]
    w = max(len(k) for k in keys) + 2
    lines = ["figure".ljust(w) + "".join(v.rjust(12) for v in views),
             "trim code".ljust(w) + "".join(str(res["views"][v].get("code") or "-").rjust(12) for v in views)]
    for k in keys:
        cells = []
        for v in views:
            x = res["views"][v].get(k)
            cells.append(("-" if x is None else f"{x:.3f}").rjust(12))
        lines.append(k.ljust(w) + "".join(cells))
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="python -m obtau.benches.chirp",
                                 description="The chirp bench at typical on the ideal H(s), the schematic, the "
                                             "extracted netlist and the Verilog-A model (build/chirp/typical.json)")
    ap.add_argument("--form", choices=tuple(FORMS), default="full")
    a = ap.parse_args(argv)
    res = typical(a.form)
    s = res["stimulus"]
    print(f"chirp: {s['duration'] * 1e9:.2f} ns (the synthesized delay swing), DC to {s['band'] / 1e6:g} MHz, "
          f"{s['amplitude']:.3g} V differential peak, taper {TAPER:g} at each end")
    print(table(res))
    tb = res.get("tb_extracted") or res["tb_synthesized"]
    print(f"time-bandwidth product {tb['tb']:.3f} ({tb['tb_per_pole']:.3f} per pole) from "
          f"{'the extracted' if 'tb_extracted' in res else 'the synthesized'} delay swing {tb['swing_ns']:.2f} ns")
    for m in res["missing"]:
        print(f"not measured: {m}")
    bad = [v for v, r in res["views"].items() if r.get("failed")]
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
