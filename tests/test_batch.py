"""The batched sign-off engine (benches/batch.py) gives the numbers of one process per bench, file for file,
at two conditions: the typical corner and a mismatch draw (short form). A batch that loses a bench's
small-signal setting, or that is given two circuits, is caught."""

import filecmp

import pytest

from obtau.benches import batch, ngspice
from obtau.signoff import corners, run

OUTPUTS = ("ac.dat", "op.txt", "supply_on/isup.txt", "supply_off/isup.txt", "supply_on/op.txt", "supply_off/op.txt",
           "noise/vn.txt", "noise/noise.dat",
           "psrr_sup/psrr.dat", "psrr_sig/psrr.dat", "hd3/tran.dat", "enable/tran.dat")


def differing(a, b) -> list[str]:
    """The bench outputs that are not byte-identical between two point folders (a missing one differs)."""
    return [f for f in OUTPUTS if not ((a / f).exists() and (b / f).exists()
                                       and filecmp.cmp(a / f, b / f, shallow=False))]


def _points(typical_build, tag):
    tt = run.matrix_points(None, "all", [corners.typical()], tag=tag)[0]
    mc = run.mc_points(1, None, "all", tag=tag)[0]
    return [(tt, run.netlist()), (mc, run.netlist(mismatch=True))]


def _run(points, engine):
    runs = [r for p, src in points for r in run.prepare(p, "short", src, engine=engine)]
    ngspice.run_many(runs, progress=lambda s: None)
    return runs


@pytest.fixture(scope="module")
def both(typical_build):
    saved, ngspice.BUILD = ngspice.BUILD, typical_build["build"]
    try:
        single, batched = _points(typical_build, "batch_single"), _points(typical_build, "batch_batched")
        n_single, n_batched = len(_run(single, "single")), len(_run(batched, "batched"))
    finally:
        ngspice.BUILD = saved
    return single, batched, n_single, n_batched


def test_batched_numbers_are_those_of_single_runs(both):
    single, batched, n_single, n_batched = both
    assert n_batched == 2 * len(batched) < n_single  # two processes a condition, not one per bench
    for (ps, _), (pb, _) in zip(single, batched):
        assert not differing(ps.folder, pb.folder), f"{ps.label}: batched outputs differ"


def test_a_batch_that_drops_a_small_signal_setting_is_caught(both, typical_build, monkeypatch):
    """Planted fault: every bench's small-signal magnitudes read as 0 (the ac and PSRR benches lose their
    drive); the comparison must name those outputs."""
    single, _, _, _ = both
    monkeypatch.setattr(batch, "acmag", lambda value: 0.0)
    monkeypatch.setattr(ngspice, "BUILD", typical_build["build"])
    faulty = _points(typical_build, "batch_fault")[:1]
    _run(faulty, "batched")
    bad = differing(single[0][0].folder, faulty[0][0].folder)
    assert "ac.dat" in bad and "psrr_sup/psrr.dat" in bad


def test_a_batch_refuses_benches_of_different_circuits():
    a = "* x\n.include m\nvdd vdd 0 1.2\nr1 a b 1k\n.control\nop\n.endc\n.end\n"
    b = a.replace("1k", "2k")
    assert batch.same_circuit([a, a.replace("vdd vdd 0 1.2", "vdd vdd 0 dc 1.2 ac 1")])
    with pytest.raises(ngspice.SimError):
        batch.same_circuit([a, b])


def test_source_readings():
    assert batch.acmag("dc 0 ac 0.5 180") == 0.5 and batch.acmag("1.2") == 0.0
    assert batch.acmag("dc 0 ac 0 sin(0 0.05 2e6)") == 0.0
    assert batch.dc_value("pwl(0 0 5e-07 0 5.1e-07 1.2)") == 0.0 and batch.dc_value("1.14") == 1.14
    assert batch.dc_value("dc 1.14 ac 1") == 1.14
