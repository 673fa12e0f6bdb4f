"""Every bench deck carries the condition's options: a mismatch draw's `.options seed` that a
template dropped would make that bench draw another (unrepeatable) sample of the part. Run one
process per bench or batched (benches/batch.py), every deck that runs holds the seed."""

import pytest

from conftest import plant_in_template
from obtau.benches import ngspice
from obtau.signoff import run
from obtau.signoff.corners import Corner

SEED = ".options seed=424242"


def _point(build_tmp):
    return run.Point(Corner("tt", "nom", "nom", 1.2, 27.0, mismatch=True), 8, "probe", "probe", build_tmp / "p",
                     options=SEED)


def test_every_bench_of_a_point_carries_the_seed(build_tmp):
    runs = run.prepare(_point(build_tmp), "short", build_tmp / "obtau.spice", engine="single")
    assert len(runs) == 8  # ac, supply on/off, noise, psrr x2, hd3, enable
    batched = run.prepare(_point(build_tmp), "short", build_tmp / "obtau.spice", engine="batched")
    assert len(batched) == 2  # from the operating point; from off
    for r in runs + batched:
        assert SEED in r.deck, f"{r.name}: the seed is not in the deck"


def test_a_template_without_options_is_caught(build_tmp, monkeypatch):
    """Plant the fault: the noise template loses its $options line. One process per bench: that deck lacks
    the seed; batched: the batch refuses benches whose circuits differ."""
    plant_in_template(monkeypatch, "noise.spice", SEED)
    bad = [r.name for r in run.prepare(_point(build_tmp), "short", build_tmp / "obtau.spice", engine="single")
           if SEED not in r.deck]
    assert bad == ["probe/noise"]
    with pytest.raises(ngspice.SimError, match="same circuit"):
        run.prepare(_point(build_tmp), "short", build_tmp / "obtau.spice", engine="batched")
