"""Hand-over views: the xschem symbol's pins against the top cell's, and the Verilog-A model
against the netlist's group delay (within 5 % over the band), each with a planted fault."""

import dataclasses
from pathlib import Path

import pytest

from obtau.benches import ngspice
from obtau.cells import top
from obtau.views import symbol, verilog_a

TOL_PCT = 5.0  # the tolerance for the model's group delay


def test_symbol_netlists_with_the_top_cells_pins_in_order(tmp_path):
    sym = tmp_path / "obtau.sym"
    sym.write_text(symbol.source())
    text = symbol.netlist_with_xschem(sym, tmp_path / "x")
    assert f".subckt obtau {' '.join(top.PINS)}" in text


def test_a_symbol_missing_a_pin_is_caught(tmp_path):
    sym = tmp_path / "obtau.sym"
    sym.write_text("\n".join(l for l in symbol.source().splitlines() if "{name=trim2 " not in l) + "\n")
    text = symbol.netlist_with_xschem(sym, tmp_path / "x")
    assert f".subckt obtau {' '.join(top.PINS)}" not in text


def test_committed_symbol_is_the_generated_one():
    assert symbol.VIEW.read_text() == symbol.source()


@pytest.fixture(scope="module")
def model(typical_build, pex_netlist, tmp_path_factory):
    """Fit the model to the extracted netlist of this session at typical and bench it beside it."""
    build = typical_build["build"]
    saved, ngspice.BUILD = ngspice.BUILD, build
    try:
        folder = tmp_path_factory.mktemp("model")
        va = folder / "obtau.va"
        from obtau.benches import ac
        from obtau.benches import suite

        from obtau.layout import filter as F
        from obtau.signoff import run
        from obtau.signoff.corners import typical

        p = run.Point(typical(), top.TRIM_MID, "typical (extracted)", "typical", folder / "fit")
        run.prepare(p, "short", pex_netlist, F.pex_nodeset())
        ngspice.run_many([p.runs[k] for k in ("ac", "on", "off", "enable")], progress=lambda s: None)
        a = ac.figures(p.folder)
        mp = verilog_a.fit(a["f"], a["h"], suite.supply_result(p.runs["on"]), suite.supply_result(p.runs["off"]),
                           suite.enable_result(p.runs["enable"])["settle_s"])
        verilog_a.write(mp, va)
        osdi = verilog_a.compile_model(va, folder / "obtau.osdi")
        res = verilog_a.bench(folder / "bench", osdi, pex_netlist, F.pex_nodeset())
        # the planted fault: the model's time scale 10 % off
        bad = folder / "bad.va"
        verilog_a.write(dataclasses.replace(mp, k_w0=mp.k_w0 * 1.1), bad)
        bad_res = verilog_a.bench(folder / "bad_bench", verilog_a.compile_model(bad, folder / "bad.osdi"),
                                  pex_netlist, F.pex_nodeset())
    finally:
        ngspice.BUILD = saved
    return res, bad_res


def test_model_group_delay_within_tolerance(model):
    res, _ = model
    assert res["delay_error_pct"] <= TOL_PCT


def test_model_magnitude_and_enable(model):
    res, _ = model
    assert abs(res["gain_model"] / res["gain_ref"] - 1) < 0.02
    assert abs(res["settle_model_us"] - res["settle_ref_us"]) <= 0.25 * res["settle_ref_us"]


def test_model_simulates_faster(model):
    res, _ = model
    assert res["speedup"] > 5


def test_a_detuned_model_is_caught(model):
    _, bad = model
    assert bad["delay_error_pct"] > TOL_PCT
