import os
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"


def plant_in_template(monkeypatch, template: str, text: str) -> None:
    """Planted fault: every bench rendered from `template` loses `text` (e.g. its $options line's seed)."""
    from obtau.benches import ngspice

    real = ngspice.render

    def render(name, **values):
        out = real(name, **values)
        return out.replace(text, "") if name == template else out

    monkeypatch.setattr(ngspice, "render", render)


@pytest.fixture(scope="session")
def layout_tools():
    """Magic, Netgen and KLayout, as on the chip machines: a missing tool fails the layout tests (never a skip)."""
    import shutil

    missing = [t for t in ("magic", "netgen", "klayout") if not shutil.which(t)]
    if missing:
        pytest.fail(f"the layout flow needs {', '.join(missing)} on PATH; a missing tool is a failure, not a skip",
                    pytrace=False)


@pytest.fixture(scope="session")
def spec():
    from obtau import specification

    return specification.load()


@pytest.fixture
def build_tmp(tmp_path, monkeypatch):
    """Point the benches' build folder at a temporary one."""
    from obtau.benches import ngspice

    monkeypatch.setattr(ngspice, "BUILD", tmp_path)
    return tmp_path


@pytest.fixture(scope="session")
def typical_build(tmp_path_factory):
    """The transistor-level flow at typical, once per session, in a build folder of its own:
    the calibrated netlist (sim/tt/obtau.spice) and the typical figures."""
    from obtau.benches import ac, ngspice

    build = tmp_path_factory.mktemp("build")
    saved, ngspice.BUILD = ngspice.BUILD, build
    try:
        fig = ac.run_typical("short", progress=lambda s: None)
    finally:
        ngspice.BUILD = saved
    fig["netlist"] = (build / "sim" / "tt" / "obtau_est.spice").read_text()  # what the benches simulate
    fig["build"] = build
    return fig


@pytest.fixture(scope="session")
def ci_signoff(typical_build):
    """The CI subset of the sign-off (the specification's CI corners and first draws, short form, trimmed),
    once per session on the typical build: held by test_signoff_ci, its draws' chirps read by test_chirp."""
    from obtau.benches import ngspice
    from obtau.signoff import check, corners, run

    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        return run.signoff("short", ("matrix", "mc"), corners=corners.ci_corners(), mc_runs=corners.ci_runs(),
                           tag="ci", progress=lambda s: None, results=check.SCHEMATIC)
    finally:
        ngspice.BUILD = saved


@pytest.fixture(scope="session")
def pex_netlist(typical_build, tmp_path_factory):
    """This session's netlist laid out on the back-annotated floorplan and extracted (no DRC): the
    netlist with parasitic C (returned) and, beside it from the same GDS file, the netlist with R
    and C (obtau.rc.spice; the extraction's figures in rc.json); the two Magic sessions run side by side."""
    import json
    from concurrent.futures import ThreadPoolExecutor

    from obtau.layout import filter as F

    work = tmp_path_factory.mktemp("pexlayout")
    d = F.design_pinned(typical_build["build"] / "sim" / "tt" / "obtau.spice", work / "plan")
    F.realize(d, work, drc=False, signoff=False)
    gds = work / "obtau.gds"
    def rc() -> dict:  # a failure here is test_rcx's to report, not every user's of this fixture
        try:
            return F.extract_rc(gds, work)
        except Exception as e:  # noqa: BLE001
            return {"error": f"{type(e).__name__}: {e}"}

    with ThreadPoolExecutor(max_workers=2) as ex:
        f_rc = ex.submit(rc)
        F.signoff_gds(gds, work, drc=False)
        (work / "rc.json").write_text(json.dumps(f_rc.result(), indent=1))
    return work / "obtau.pex.spice"
