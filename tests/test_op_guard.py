"""A converged operating point can be non-physical: at ff with low resistors at 27 C, before the
constant-gm core's pmos gate was in the nodeset, the bias resistors' nodes sat at 16 V and the filter's
gain was 0.06, and the production trim chose code 8 from garbage for all three ff/low corners (the
sign-off then read their delay swing as 50 %). The AC bench writes its operating point; a node beyond
the supply by more than ngspice.OP_MARGIN fails the run (the trim does not choose it, the sign-off
holds it as failing)."""

import numpy as np
import pytest

from obtau.benches import ngspice
from obtau.cells import top
from obtau.signoff import corners, trim


def _op(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.txt").write_text("".join(f"{k} = {v}\n" for k, v in lines))
    return folder


def test_the_guard_passes_a_physical_point_and_refuses_a_node_beyond_the_supply(tmp_path):
    ngspice.physical_op(_op(tmp_path / "ok", [("vdd", 1.2), ("xdut.vbn", 0.12), ("vss", 0.0)]))
    with pytest.raises(ngspice.SimError, match="xdut.xxbias.rmid"):
        ngspice.physical_op(_op(tmp_path / "bad", [("vdd", 1.2), ("xdut.xxbias.rmid", 14.0)]))
    with pytest.raises(ngspice.SimError):
        ngspice.physical_op(_op(tmp_path / "neg", [("vdd", 1.2), ("xdut.xxbias.vpg", -0.86)]))
    with pytest.raises(ngspice.SimError):  # no operating point written at all
        ngspice.physical_op(tmp_path)


# The corner and code where a start without the core's gate finds the non-physical point: ff/low at 27 C,
# code 0 before the bias resistor's diffusion was widened (a6e1801), code 15 since (the solver's path moved).
CODE = 15


def _probe(typical_build, tag, nodeset):
    c = corners.Corner("ff", "low", "low", 1.2, 27.0)
    folder = typical_build["build"] / "op_guard" / tag
    folder.mkdir(parents=True, exist_ok=True)
    src = typical_build["build"] / "sim" / "tt" / "obtau_est.spice"
    ngspice.run(ngspice.Run(f"op guard {tag}", folder, trim._deck(str(src), c, CODE, "", nodeset)))
    return folder


def test_ff_low_at_27c_converges_to_the_working_state(typical_build):
    folder = _probe(typical_build, "nodeset", top.nodeset())
    ngspice.physical_op(folder)
    _, h = ngspice.read_complex(folder / "ac.dat")
    assert abs(h[0]) > 0.5  # the all-pass passes its input (0.06 in the non-physical state)


def test_without_the_bias_core_in_the_nodeset_the_guard_catches_it(typical_build):
    """Planted fault: the nodeset of before (the core's pmos gate left out)."""
    ns = " ".join(t for t in top.nodeset().split() if "xxbias.vpg" not in t)
    folder = _probe(typical_build, "no_vpg", ns)
    with pytest.raises(ngspice.SimError, match="non-physical"):
        ngspice.physical_op(folder)


def test_the_supply_reader_refuses_a_non_physical_point(tmp_path):
    """Seen on the netlist with resistance, block off, one draw: the bias chain's nodes at 10 to 18 V and
    670 uA read as the off current. The reader now fails the run (the sign-off holds it as failing)."""
    from obtau.benches import suite

    ok = _op(tmp_path / "ok", [("vdd", 1.2), ("xdut.vbn", 0.0)])
    (ok / "isup.txt").write_text("isup = 2.6e-10\n")
    assert suite.supply_result(ngspice.Run("ok", ok, "")) == pytest.approx(2.6e-10)
    bad = _op(tmp_path / "bad", [("vdd", 1.2), ("xdut.x418.t1", 18.27)])
    (bad / "isup.txt").write_text("isup = 6.7e-04\n")
    with pytest.raises(ngspice.SimError, match="non-physical"):
        suite.supply_result(ngspice.Run("bad", bad, ""))
