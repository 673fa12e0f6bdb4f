"""The chirp bench (benches/chirp.py): the block compresses the up-chirp as the ideal H(s) does, and a
halved gm device moves the compressed pulse beyond the spread of the Monte Carlo draws.

At typical the schematic's compressed pulse must peak when the ideal's does plus the constant delay the
production test's golden phase reports (the section outputs' poles), within TPEAK_TOL_NS, with the
ideal's compression gain plus the part's measured DC gain, within GAIN_TOL_DB. The ideal is the bench's
behavioural filter in ngspice, held against the exact response of H(s) to the same recorded stimulus.

The planted fault is section 2's g12 pair (cell A, both halves) at half its units (m halved: the halved
width of tests/test_typical.py falls below the kit's smallest model bin and does not simulate). The
faulty part, the healthy one and the specification's first CI Monte Carlo draws are each trimmed by the
production test, as in the sign-off; the healthy part's up-chirp peak time and compression gain must lie
within [min, max] of the draws and the faulty part's outside it.
"""

import json
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from conftest import plant_in_template

from obtau import specification
from obtau.benches import chirp, ideal_filter, ngspice, suite
from obtau.cells import top
from obtau.design import FilterDesign, filter_network
from obtau.signoff import corners, run, trim

TPEAK_TOL_NS = 6.0  # about 3 % of the ideal's peak time (half a trim step, 2 %, is 3.7 ns)
GAIN_TOL_DB = 0.5
IDEAL_TOL = {"tpeak_ns": 0.5, "gain_db": 0.05, "width_ns": 1.0}  # ngspice's behavioural filter against FFT of H(s)
FAULT = ("xxs2", "xxa", "xmin2")  # section 2, cell A, the g12 input pair


def _subckt_of(text: str, parent: str, inst: str) -> str:
    body = text[text.index(f".SUBCKT {parent}\n"):]
    body = body[: body.index(".ENDS")]
    block = body[body.index(f"\n{inst}\n"):]
    return [l[1:].strip() for l in block.splitlines()[1:4] if l.startswith("+")][1]


def _halve_units(text: str, subckt: str, inst: str) -> str:
    """Instance `inst` of `subckt` (lumped netlist) with half its multiplier m."""
    start = text.index(f".SUBCKT {subckt}\n")
    end = text.index(".ENDS", start)
    body, n = re.subn(rf"(\n{inst}\n(?:\+ .*\n){{2}}\+ .* m=')([0-9]+)'",
                      lambda m: f"{m.group(1)}{int(m.group(2)) // 2}'", text[start:end])
    assert n == 1 and int(re.search(rf"\n{inst}\n(?:\+ .*\n){{2}}\+ .* m='([0-9]+)'", text[start:end]).group(1)) >= 2
    return text[:start] + body + text[end:]


def faulty(text: str) -> str:
    sec, cell_inst, pair = FAULT
    cell = _subckt_of(text, _subckt_of(text, "obtau", sec), cell_inst)
    return _halve_units(_halve_units(text, cell, pair + "a"), cell, pair + "b")


def _ideal_run(folder, c) -> ngspice.Run:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "obtau_ideal.spice").write_text(ideal_filter.netlist(filter_network(FilterDesign())))
    return ngspice.Run("ideal chirp", folder / "chirp", chirp.deck(
        "short", "../obtau_ideal.spice", ideal_filter.SUBCKT, "* ideal bench: no device models", c.vdd, c.temp,
        ideal=True))


@pytest.fixture(scope="module")
def measured(typical_build, ci_signoff):
    """The ideal, the healthy and the faulty schematic at typical, each trimmed by the production test, every
    chirp in one parallel pool; and the first CI draws' chirps as the CI sign-off measured them (trimmed)."""
    build = typical_build["build"]
    saved, ngspice.BUILD = ngspice.BUILD, build
    try:
        c = corners.typical()
        lib = f".include {corners.library(c)}"
        folder = build / "chirp_test"
        good = build / "sim" / "tt" / "obtau_est.spice"
        bad = folder / "fault" / "obtau_fault.spice"  # its own stem: trim.choose files its probes by it
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(faulty(good.read_text()))
        process = (c.fet, c.res, c.cap)
        quiet = lambda s: None  # noqa: E731
        with ThreadPoolExecutor(2) as pool:  # the two production trims side by side
            tg = pool.submit(trim.choose, [c], quiet, src=good)
            tb = pool.submit(trim.choose, [c], quiet, src=bad)
            code_good, code_bad = tg.result()[process], tb.result()[process]
        runs = {"ideal": _ideal_run(folder / "ideal", c),
                "good": chirp.run(folder / "good", suite.Condition("typical", lib, c.vdd, c.temp, trim=code_good),
                                  str(good.resolve()), top.TOP, top.nodeset(), "short"),
                "bad": chirp.run(folder / "fault", suite.Condition("typical, fault", lib, c.vdd, c.temp,
                                                                    trim=code_bad),
                                 str(bad.resolve()), top.TOP, top.nodeset(), "short")}
        ngspice.run_many(list(runs.values()), progress=lambda s: None)
        figs = {k: chirp.result(r) for k, r in runs.items()}
        t, vin, _ = chirp.record(runs["ideal"].folder)
        figs["ideal_fft"] = chirp.figures(t, vin, chirp.ideal_response(t, vin))
        figs["draws"] = ci_signoff["mc"]
        codes = {r["key"]: r["code"] for r in ci_signoff["mc"]}
        g = json.loads(trim.golden_path().read_text())
    finally:
        ngspice.BUILD = saved
    extra_ns = (g["ideal_phase_rad"] - g["phase_rad"]) / (2 * math.pi * g["f_hz"]) * 1e9
    figs.update(codes={"good": code_good, "bad": code_bad, "draws": codes}, extra_ns=extra_ns,
                dc_gain_db=typical_build["gain_db"], record=(t, vin))
    return figs


def as_ideal(part: dict, ideal: dict, extra_ns: float, dc_gain_db: float) -> list[str]:
    """Where the part's compressed pulse is not the ideal's (delayed by extra_ns, scaled by its DC gain)."""
    bad = []
    dt = part["chirp_up_tpeak_ns"] - (ideal["chirp_up_tpeak_ns"] + extra_ns)
    if abs(dt) > TPEAK_TOL_NS:
        bad.append(f"peak time {dt:+.2f} ns off")
    dg = part["chirp_up_gain_db"] - (ideal["chirp_up_gain_db"] + dc_gain_db)
    if abs(dg) > GAIN_TOL_DB:
        bad.append(f"compression gain {dg:+.2f} dB off")
    return bad


def outside(x: float, values: list[float]) -> bool:
    return x < min(values) or x > max(values)


# ---- the stimulus and the measurement, without the block


def test_the_chirp_lasts_the_synthesized_delay_swing():
    s = chirp.stimulus()
    _, tau = chirp.ideal_delay()
    assert s.duration == pytest.approx(float(np.max(tau) - np.min(tau)), rel=1e-9)
    assert s.band == specification.target()["band_hi_hz"]
    # each record holds the chirp and the largest delay: the down-chirp starts after the up-chirp's response
    assert s.window > s.duration + float(np.max(tau))


def test_pulse_figures_of_a_known_envelope():
    """A Gaussian envelope with a sidelobe 20 dB down: peak time, -3 dB width (2 sigma sqrt(ln 2)), level."""
    t = np.arange(0, 1e-6, 0.5e-9)
    sig = 30e-9
    e = np.exp(-((t - 400e-9) ** 2) / (2 * sig ** 2)) + 0.1 * np.exp(-((t - 700e-9) ** 2) / (2 * (10e-9) ** 2))
    p = chirp.pulse(t, e)
    assert p["tpeak"] == pytest.approx(400e-9, abs=0.05e-9)
    assert p["width"] == pytest.approx(2 * sig * math.sqrt(math.log(2)), rel=2e-3)
    assert p["psl_db"] == pytest.approx(-20.0, abs=0.05)
    # planted: the same envelope 10 ns later and the sidelobe 6 dB up are read as such
    q = chirp.pulse(t, np.exp(-((t - 410e-9) ** 2) / (2 * sig ** 2))
                    + 0.2 * np.exp(-((t - 700e-9) ** 2) / (2 * (10e-9) ** 2)))
    assert q["tpeak"] - p["tpeak"] == pytest.approx(10e-9, abs=0.05e-9)
    assert q["psl_db"] == pytest.approx(-20 + 20 * math.log10(2), abs=0.1)


def test_the_bench_writes_the_stimulus(measured):
    """The template's behavioural source is the stimulus chirp.waveform describes (within 0.5 % of its peak)."""
    t, vin = measured["record"]
    s = chirp.stimulus()
    assert np.max(np.abs(vin - chirp.waveform(s, t))) < 5e-3 * s.amplitude
    assert np.max(np.abs(vin)) == pytest.approx(s.amplitude, rel=0.01)


def test_the_ideal_filter_compresses_as_H_does(measured):
    """The bench's behavioural filter (ngspice) against H(s) applied by FFT to the same record; planted:
    H(s) 2 % slow is caught."""
    i, f = measured["ideal"], measured["ideal_fft"]
    for k, tol in IDEAL_TOL.items():
        assert abs(i[f"chirp_up_{k}"] - f[f"chirp_up_{k}"]) <= tol, k
        assert abs(i[f"chirp_down_{k}"] - f[f"chirp_down_{k}"]) <= tol, k
    t, vin = measured["record"]
    slow = chirp.figures(t, vin, _slow_ideal(t, vin, 1.02))
    assert abs(i["chirp_up_tpeak_ns"] - slow["chirp_up_tpeak_ns"]) > IDEAL_TOL["tpeak_ns"]


def _slow_ideal(t, vin, k: float) -> np.ndarray:
    """H(s) with its time scale k times longer, applied by FFT (the planted fault of the ideal check)."""
    from obtau.design import synthesis

    n = len(t)
    m = 1 << int(math.ceil(math.log2(2 * n)))
    f = np.fft.rfftfreq(m, float(t[1] - t[0]))
    h = synthesis().H(1j * f * k / specification.target()["f_norm_hz"])
    return np.fft.irfft(np.fft.rfft(vin, m) * h, m)[:n]


def test_the_up_chirp_is_the_compressed_one(measured):
    """The falling delay aligns the up-chirp: its output peaks later than the down-chirp's, at about the
    delay at DC (the low frequencies, sent first, are delayed most)."""
    i = measured["ideal_fft"]
    _, tau = chirp.ideal_delay()
    assert i["chirp_up_tpeak_ns"] == pytest.approx(float(np.max(tau)) * 1e9, rel=0.05)
    assert i["chirp_up_tpeak_ns"] > i["chirp_down_tpeak_ns"]


# ---- the block


def test_schematic_compresses_as_the_ideal(measured):
    assert measured["codes"]["good"] == top.TRIM_MID  # the centred typical part
    bad = as_ideal(measured["good"], measured["ideal_fft"], measured["extra_ns"], measured["dc_gain_db"])
    assert not bad, "; ".join(bad)


def test_the_fault_fails_the_ideal_check(measured):
    bad = as_ideal(measured["bad"], measured["ideal_fft"], measured["extra_ns"], measured["dc_gain_db"])
    assert bad, "the halved g12 pair was not caught against the ideal"


def test_every_draw_measured(measured):
    assert len(measured["draws"]) == corners.ci_runs()
    for d in measured["draws"]:
        missing = [k for k in chirp.KEYS if k.endswith(("gain_db", "tpeak_ns")) and d.get(k) is None]
        assert not missing, f"{d['label']}: {missing}"


@pytest.mark.parametrize("key", ["chirp_up_tpeak_ns", "chirp_up_gain_db"])
def test_the_fault_moves_the_pulse_beyond_the_draws(measured, key):
    """Section 2's g12 pair halved, trimmed: the compressed pulse's peak time and gain outside the draws'
    spread, where the healthy part's lie."""
    vals = [r[key] for r in measured["draws"]]
    assert max(vals) > min(vals)
    assert not outside(measured["good"][key], vals), f"{key}: healthy part {measured['good'][key]:.3f} outside {vals}"
    assert outside(measured["bad"][key], vals), f"{key}: fault {measured['bad'][key]:.3f} within {vals}"


# ---- the sign-off's chirp deck

SEED = ".options seed=424242"


def _point(folder, benches="all"):
    return run.Point(corners.Corner("tt", "nom", "nom", 1.2, 27.0, mismatch=True), 11, "probe", "probe", folder,
                     options=SEED, benches=benches)


def test_a_signoff_point_runs_the_chirp_with_its_seed_and_code(build_tmp):
    """Every point that runs every bench runs the chirp too, with the draw's seed and the point's trim code."""
    p = _point(build_tmp / "p")
    (r,) = run.prepare_chirp(p, "short", build_tmp / "obtau.spice")
    assert SEED in r.deck and top.trim_sources(11, 1.2) in r.deck and "bchp inp cm" in r.deck
    assert run.prepare_chirp(_point(build_tmp / "q", "ac"), "short", build_tmp / "obtau.spice") == []
    assert [x.name for x in run.prepare(_point(build_tmp / "c", "chirp"), "short", build_tmp / "obtau.spice")] == [
        "probe/chirp"]


def test_a_chirp_template_without_options_is_caught(build_tmp, monkeypatch):
    """Planted: the chirp template loses its $options line (a draw would be simulated with another seed)."""
    plant_in_template(monkeypatch, "chirp.spice", SEED)
    (r,) = run.prepare_chirp(_point(build_tmp / "p"), "short", build_tmp / "obtau.spice")
    assert SEED not in r.deck
