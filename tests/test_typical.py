"""The transistor-level filter at typical: calibration, AC and the other benches, held against the spec.

Milestone 2 in progress: the rows that pass at typical are asserted; noise and HD3 do not pass yet
and are marked as expected failures (strict: the mark must come off when they start to pass).
"""

import pytest

from obtau import specification
from obtau.benches import ngspice


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    from obtau.benches import ac

    build = tmp_path_factory.mktemp("build")
    saved, ngspice.BUILD = ngspice.BUILD, build
    try:
        fig = ac.run_typical("short", progress=lambda s: None)
    finally:
        ngspice.BUILD = saved
    return fig


@pytest.mark.parametrize("row,key,scale", [
    ("delay_swing", "swing_pct", 1.0),
    ("linearity", "linearity_pct", 1.0),
    ("ripple", "ripple_db", 1.0),
    ("band_edge", "band_edge_hz", 1e-6),
    ("active_current", "active_current", 1.0),
    ("off_current", "off_current", 1.0),
    ("enable_time", "enable_time", 1.0),
])
def test_row_passes_at_typical(typical, row, key, scale):
    r = specification.rows()[row]
    assert r.passes(typical[key] * scale), f"{row}: {typical[key] * scale:.4g} against {r.kind} {r.limit}"


@pytest.mark.xfail(strict=True, reason="milestone 2 open: noise above the limit in force at typical (flicker, CMFB)")
def test_noise_at_typical(typical):
    assert specification.rows()["noise"].passes(typical["noise"])


@pytest.mark.xfail(strict=True, reason="milestone 2 open: HD3 about 0.5 dB short at typical")
def test_hd3_at_typical(typical):
    assert specification.rows()["hd3"].passes(typical["hd3"])
