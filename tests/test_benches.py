"""Every bench deck carries the condition's options: a mismatch draw's `.options seed` that a
template dropped would make that bench draw another (unrepeatable) sample of the part."""

from conftest import plant_in_template
from obtau.signoff import run
from obtau.signoff.corners import Corner

SEED = ".options seed=424242"


def test_every_bench_of_a_point_carries_the_seed(build_tmp):
    p = run.Point(Corner("tt", "nom", "nom", 1.2, 27.0, mismatch=True), 8, "probe", "probe", build_tmp / "p",
                  options=SEED)
    runs = run.prepare(p, "short", build_tmp / "obtau.spice")
    assert len(runs) == 8  # ac, supply on/off, noise, psrr x2, hd3, enable
    for r in runs:
        assert SEED in r.deck, f"{r.name}: the seed is not in the deck"


def test_a_template_without_options_is_caught(build_tmp, monkeypatch):
    """Plant the fault: the noise template loses its $options line."""
    plant_in_template(monkeypatch, "noise.spice", SEED)
    p = run.Point(Corner("tt", "nom", "nom", 1.2, 27.0, mismatch=True), 8, "probe", "probe", build_tmp / "p",
                  options=SEED)
    bad = [r.name for r in run.prepare(p, "short", build_tmp / "obtau.spice") if SEED not in r.deck]
    assert bad == ["probe/noise"]
