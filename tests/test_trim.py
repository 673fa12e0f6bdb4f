"""The design-time shape reading that centres the time scale (signoff.trim.shape): blind to a constant
delay, sensitive to the time scale; and the production test's golden phase."""

import numpy as np
import pytest

from obtau import specification
from obtau.design import synthesis
from obtau.signoff import trim


def _h(scale: float = 1.0, delay: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """The synthesized filter with its time scale multiplied by `scale`, in series with a pure delay."""
    f = trim.sweep()
    h = synthesis().H(1j * scale * f / specification.target()["f_norm_hz"]) * np.exp(-2j * np.pi * f * delay)
    return f, h


def test_a_constant_delay_does_not_move_the_reading():
    # 5 ns: about the sections' output poles gL/Co in series; a one-tone phase would move by w*5 ns
    assert trim.shape(*_h(delay=5e-9)) == pytest.approx(trim.shape_target(), rel=1e-9)
    one_tone = trim.phase(*_h(delay=5e-9)) - trim.phase(*_h())
    assert abs(one_tone) > 0.1  # rad: what the earlier one-tone test would have read as a slow filter


@pytest.mark.parametrize("scale", [0.9, 0.96, 1.04, 1.1])
def test_the_reading_follows_the_time_scale(scale):
    # the reading grows a little faster than the square of the time scale C/gm, the quantity the code sets
    r = trim.shape(*_h(scale)) / trim.shape_target()
    assert min(scale**2, scale**2.6) <= r <= max(scale**2, scale**2.6)
    assert (r > 1) == (scale > 1)


def test_a_sweep_without_the_tones_is_refused():
    f, h = _h()
    with pytest.raises(ValueError):
        trim.shape(f[:-1], h[:-1])


def test_the_successive_approximation_finds_the_exhaustive_code(typical_build):
    """The production test searches the code (about 5 probes) instead of probing all 16: at the CI corner
    whose code is near the top of the range it must choose what probing every code chooses."""
    from obtau.benches import ngspice
    from obtau.signoff import corners, trim

    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        part = [corners.ci_corners()[0]]
        sar = trim.choose(part, progress=lambda s: None)
        every = trim.choose(part, progress=lambda s: None, exhaustive=True)
    finally:
        ngspice.BUILD = saved
    assert sar == every
