"""The filter's benches besides AC: supply current, noise, PSRR, HD3, enable-to-settled.

Each is an ngspice control script from one template (templates/*.spice) with a short
form for CI and a full form for sign-off, run on a netlisted top in a folder.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import specification
from . import ngspice


@dataclass(frozen=True)
class Condition:
    """Where a bench runs: the model library line, supply and temperature."""

    name: str
    models: str
    vdd: float
    temp: float
    options: str = ""
    trim: int | None = None  # the trim code (None: the mid code)


def _common(cond: Condition, dut: str, dut_name: str, nodeset: str) -> dict:
    from ..cells import top

    code = top.TRIM_MID if cond.trim is None else cond.trim
    return dict(models=cond.models, dut=dut, dut_name=dut_name, vdd=cond.vdd, temp=cond.temp, nodeset=nodeset,
                options=cond.options, trim_pins=top.trim_pins(), trim_sources=top.trim_sources(code, cond.vdd))


def _up(dut: str) -> str:
    """The netlist as seen from a bench's own subfolder."""
    return dut if Path(dut).is_absolute() else "../" + dut


def _printed(folder: Path, name: str) -> float:
    """A scalar a bench printed to <name>.txt in its folder (`print <name> > <name>.txt`, 12 digits)."""
    path = folder / f"{name}.txt"
    m = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", path.read_text() if path.exists() else "", flags=re.M)
    if not m:
        raise ngspice.SimError(f"{name} not printed in {path}")
    return float(m[-1])


def supply(folder: Path, cond: Condition, dut: str, dut_name: str, nodeset: str, enabled: bool) -> ngspice.Run:
    sub = folder / ("supply_on" if enabled else "supply_off")
    sub.mkdir(parents=True, exist_ok=True)
    deck = ngspice.render("supply.spice", form="short", en=cond.vdd if enabled else 0.0,
                          **_common(cond, _up(dut), dut_name, nodeset if enabled else ""))
    return ngspice.Run(f"{cond.name}/supply_{'on' if enabled else 'off'}", sub, deck)


def supply_result(run: ngspice.Run) -> float:
    """The supply current; a non-physical operating point is a failed run (seen on the extracted netlist with
    resistance, block off, one draw: nodes of the bias resistor chain at 10 to 18 V and 670 uA drawn)."""
    ngspice.physical_op(run.folder)
    return _printed(run.folder, "isup")


def noise(folder: Path, cond: Condition, dut: str, dut_name: str, nodeset: str, form: str) -> ngspice.Run:
    s = specification.load()["signal"]
    sub = folder / "noise"
    sub.mkdir(parents=True, exist_ok=True)
    deck = ngspice.render("noise.spice", form=form, ppd=10 if form == "short" else 40, flo=s["noise_lo_hz"],
                          fhi=s["noise_hi_hz"], **_common(cond, _up(dut), dut_name, nodeset))
    return ngspice.Run(f"{cond.name}/noise", sub, deck)


def noise_result(run: ngspice.Run) -> float:
    return _printed(run.folder, "vn")


def psrr(folder: Path, cond: Condition, dut: str, dut_name: str, nodeset: str) -> list[ngspice.Run]:
    f = specification.load()["signal"]["psrr_hz"]
    runs = []
    for tag, sup, sig in (("sup", 1, 0), ("sig", 0, 0.5)):
        sub = folder / f"psrr_{tag}"
        sub.mkdir(parents=True, exist_ok=True)
        deck = ngspice.render("psrr.spice", form="short", sup_ac=sup, sig_ac=sig, f=f,
                              **_common(cond, _up(dut), dut_name, nodeset))
        runs.append(ngspice.Run(f"{cond.name}/psrr_{tag}", sub, deck))
    return runs


def psrr_result(runs: list[ngspice.Run]) -> float:
    _, hs = ngspice.read_complex(runs[0].folder / "psrr.dat")
    _, hg = ngspice.read_complex(runs[1].folder / "psrr.dat")
    return float(20 * np.log10(abs(hg[0]) / max(abs(hs[0]), 1e-30)))


def _tran(folder: Path, tag: str, cond: Condition, dut: str, dut_name: str, nodeset: str, ftone: float,
          tstop: float, en_source: str, uic: str = "") -> ngspice.Run:
    s = specification.load()["signal"]
    sub = folder / tag
    sub.mkdir(parents=True, exist_ok=True)
    tstep = 1.0 / ftone / 200
    deck = ngspice.render("tran.spice", form=tag, amp=s["amplitude_vppd"] / 4, ftone=ftone, tstep=f"{tstep:.4g}",
                          tstop=f"{tstop:.4g}", tmax=f"{tstep:.4g}", en_source=en_source, uic=uic,
                          **_common(cond, _up(dut), dut_name, nodeset))
    return ngspice.Run(f"{cond.name}/{tag}", sub, deck)


def hd3(folder: Path, cond: Condition, dut: str, dut_name: str, nodeset: str, form: str) -> ngspice.Run:
    f = specification.load()["signal"]["hd3_tone_hz"]
    periods = 8 if form == "short" else 32
    return _tran(folder, "hd3", cond, dut, dut_name, nodeset, f, HD3_SETTLE + periods / f, str(cond.vdd))


HD3_SETTLE = 3e-6  # s, after which the window starts: the slowest CMFB loop has settled


def hd3_result(run: ngspice.Run) -> float:
    f = specification.load()["signal"]["hd3_tone_hz"]
    d = ngspice.read_table(run.folder / "tran.dat")
    t, v = d[:, 0], d[:, 1]
    n_per = round((t[-1] - HD3_SETTLE) * f)
    t0 = t[-1] - n_per / f
    # coherent window: exactly n_per periods of uniform (linearized) samples
    x = v[t >= t0 - 1e-15][: int(round(n_per / f / (t[1] - t[0])))]
    spec = np.abs(np.fft.rfft(x - np.mean(x)))
    return float(20 * np.log10(spec[3 * n_per] / spec[n_per]))


EN_AT = 0.5e-6  # s, enable edge in the start-up bench


def enable(folder: Path, cond: Condition, dut: str, dut_name: str, form: str) -> ngspice.Run:
    f = specification.load()["signal"]["hd3_tone_hz"]
    span = 4e-6 if form == "short" else 8e-6
    en = f"pwl(0 0 {EN_AT:g} 0 {EN_AT + 10e-9:g} {cond.vdd:g})"
    return _tran(folder, "enable", cond, dut, dut_name, "", f, EN_AT + span, en)


def enable_result(run: ngspice.Run) -> dict:
    """Delay of the tone through the filter, window by window (one period each), against its final
    value: the settle time is when it last leaves the 2 % band (and the amplitude 10 %)."""
    s = specification.load()["signal"]
    f = s["hd3_tone_hz"]
    tol = s["settle_tol_pct"] / 100
    d = ngspice.read_table(run.folder / "tran.dat")
    t, vo, vi = d[:, 0], d[:, 1], d[:, 2]
    dt = t[1] - t[0]
    per = int(round(1 / f / dt))
    starts = np.arange(int(EN_AT / dt), len(t) - per, max(1, per // 8))
    delays, amps = [], []
    ref = np.exp(-2j * np.pi * f * t)
    for k in starts:
        sl = slice(k, k + per)
        po, pi = np.sum(vo[sl] * ref[sl]), np.sum(vi[sl] * ref[sl])
        ph = np.angle(po / pi)
        delays.append(-ph / (2 * np.pi * f))
        amps.append(abs(po) / abs(pi))
    delays, amps = np.unwrap(np.array(delays) * 2 * np.pi * f) / (2 * np.pi * f), np.array(amps)
    final_d, final_a = delays[-1], amps[-1]
    bad = (np.abs(delays - final_d) > tol * abs(final_d)) | (np.abs(amps - final_a) > 0.1 * final_a)
    last_bad = np.flatnonzero(bad)
    t_win_end = t[starts + per]
    settle = (t_win_end[last_bad[-1]] - EN_AT) if len(last_bad) else (t_win_end[0] - EN_AT)
    return {"settle_s": float(settle), "final_delay_s": float(final_d), "final_gain": float(final_a)}


def run_all(folder: Path, cond: Condition, dut: str, dut_name: str, nodeset: str, form: str = "short",
            progress=print) -> dict:
    """Every bench of this module at one condition, in parallel; returns the figures in spec units."""
    on = supply(folder, cond, dut, dut_name, nodeset, True)
    off = supply(folder, cond, dut, dut_name, nodeset, False)
    nz = noise(folder, cond, dut, dut_name, nodeset, form)
    ps = psrr(folder, cond, dut, dut_name, nodeset)
    h3 = hd3(folder, cond, dut, dut_name, nodeset, form)
    en = enable(folder, cond, dut, dut_name, form)
    ngspice.run_many([on, off, nz, *ps, h3, en], progress=progress)
    e = enable_result(en)
    return {
        "active_current": supply_result(on) * 1e6,
        "off_current": supply_result(off) * 1e9,
        "noise": noise_result(nz) * 1e6,
        "psrr": psrr_result(ps),
        "hd3": hd3_result(h3),
        "enable_time": e["settle_s"] * 1e6,
        "supply": cond.vdd,
    }
