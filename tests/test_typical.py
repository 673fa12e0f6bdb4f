"""The transistor-level filter at typical: calibration, AC and the other benches, held against the spec.

Every row measured at typical is held against its limit in force.  Where the block does not meet a
row there yet (milestone 2 open: noise), the pair is in the ledger tests/cases/known_failures.toml,
section [[typical]], with the reason; the failing set must be exactly that section, so a new failure,
or a row that starts to pass, turns CI red.  The figures are left in build/ci/ledger/typical.json for
the printed list (python -m obtau.signoff.ledger).
"""

import re
from pathlib import Path

import pytest

from obtau import specification
from obtau.benches import ngspice
from obtau.signoff import check, corners, ledger


@pytest.fixture(scope="module")
def typical(typical_build):
    return typical_build


@pytest.fixture(scope="module")
def measured(typical):
    """The typical figures as the check reads them (build/schematic/ac_tt_schematic.json), recorded
    for the ledger's printed list."""
    figs = [f for f in check.gather(typical["build"] / check.SCHEMATIC) if f["bench"] == "ac_tt_schematic"]
    out = ledger.from_results(figs)
    ledger.record("typical", out)
    return out


def test_typical_figures_are_of_the_typical_condition(measured):
    assert measured and {f["condition"] for f in measured} == {corners.typical().name}


# every row a transistor-level bench measures at typical (the area comes from the layout)
TYPICAL_ROWS = sorted(r for r in specification.rows() if r != "area")


@pytest.mark.parametrize("row", TYPICAL_ROWS)
def test_row_at_typical_is_as_the_ledger_says(measured, row):
    """Each row passes at typical, unless the ledger's [[typical]] section lists it: then it fails."""
    r = specification.rows()[row]
    figs = [f for f in measured if f["row"] == row]
    assert len(figs) == 1, f"{row}: {len(figs)} figures at typical"
    v = figs[0]["value"]
    listed = (corners.typical().name, row) in ledger.pairs("typical")
    if listed:
        assert not r.passes(v), f"{row} now passes at typical ({v:.4g} against {r.kind} {r.limit}): take it out of the ledger"
    else:
        assert r.passes(v), f"{row}: {v:.4g} against {r.kind} {r.limit}"


def test_failing_rows_at_typical_are_exactly_the_ledger(measured):
    diff = ledger.compare(ledger.pairs("typical"), ledger.failing(measured))
    assert not diff, "; ".join(diff)


def _subckt_of(text: str, parent: str, inst: str) -> str:
    """The subcircuit that instance `inst` of subcircuit `parent` uses (vlsirtools layout)."""
    body = text[text.index(f".SUBCKT {parent}\n"):]
    body = body[: body.index(".ENDS")]
    block = body[body.index(f"\n{inst}\n"):]
    return [l[1:].strip() for l in block.splitlines()[1:4] if l.startswith("+")][1]


def _scale_width(text: str, subckt: str, inst: str, factor: float) -> str:
    """Every drawn copy of `inst` (inst, or inst_u<k> in the simulation netlist) scaled in width."""
    start = text.index(f".SUBCKT {subckt}\n")
    end = text.index(".ENDS", start)
    body, n = re.subn(rf"(\n{inst}(?:_u\d+)?\n(?:\+ .*\n){{2}}\+ w=')([0-9.eE+-]+)",
                      lambda m: m.group(1) + f"{float(m.group(2)) * factor:g}", text[start:end])
    assert n > 0, f"{inst} not in {subckt}"
    return text[:start] + body + text[end:]


def _ac_check(tmp_path, text: str) -> list[str]:
    """Run the AC short form on a (faulty) netlist at typical; the rows that fail (or 'sim' if it breaks)."""
    from obtau.benches import ac
    from obtau.cells import top

    (tmp_path / "obtau.spice").write_text(text)
    c = specification.conditions()
    dk = ac.deck("short", "obtau.spice", top.TOP, f".lib {ngspice.pdk_lib()} tt", c["vdd_nom"], c["temp_nom"],
                 nodeset=top.nodeset())
    try:
        ngspice.run(ngspice.Run("fault", tmp_path, dk))
        fig = ac.figures(tmp_path)
    except ngspice.SimError:
        return ["sim"]
    rows = specification.rows()
    figs = {"delay_swing": fig["swing_pct"], "linearity": fig["linearity_pct"], "ripple": fig["ripple_db"]}
    return [r for r, v in figs.items() if not rows[r].passes(v)]


def _suite_check(tmp_path) -> list[str]:
    """The other benches (supply, noise, PSRR, HD3, enable) at typical on the netlist _ac_check wrote;
    the rows that fail."""
    from obtau.benches import suite
    from obtau.cells import top

    c = specification.conditions()
    cond = suite.Condition("tt", f".lib {ngspice.pdk_lib()} tt", c["vdd_nom"], c["temp_nom"])
    try:
        fig = suite.run_all(tmp_path, cond, "obtau.spice", top.TOP, top.nodeset(), "short", progress=lambda s: None)
    except ngspice.SimError:
        return ["sim"]
    rows = specification.rows()
    return [r for r, v in fig.items() if r in rows and not rows[r].passes(v)]


def _halve_units(text: str, subckt: str, inst: str) -> str:
    """The input device `inst` of `subckt` drawn with half its units (m = 2 n halves -> n): half its Gm, every
    device still the kit's unit (a narrower device would fall below the kit's smallest model and only
    break the simulation)."""
    start = text.index(f".SUBCKT {subckt}\n")
    end = text.index(".ENDS", start)
    body, n = re.subn(rf"(\n{inst}\n(?:\+ .*\n){{2}}\+ w='[0-9.]+' l='[0-9.]+' nf='1' m=')(\d+)'",
                      lambda m: f"{m.group(1)}{int(m.group(2)) // 2}'", text[start:end])
    assert n == 1, f"{inst} not in {subckt}"
    return text[:start] + body + text[end:]


def test_planted_halved_gm_device_is_caught(typical, tmp_path):
    """One biquad's gm device halved (section 1, the g12 pair of cell A, two units: one left): the check
    must fail, by its figures (the netlist still simulates)."""
    text = typical["netlist"]
    sec = _subckt_of(text, "obtau", "xxs1")
    cell = _subckt_of(text, sec, "xxa")
    bad = _halve_units(_halve_units(text, cell, "xmin2a"), cell, "xmin2b")
    assert bad != text
    assert _ac_check(tmp_path, text) == []  # the unplanted netlist passes these rows
    got = _ac_check(tmp_path, bad)
    assert got and got != ["sim"], got


def test_planted_open_cmfb_net_is_caught(typical, tmp_path):
    """The CMFB output of section 2's cell A opened (its steered loads' gates float): the check must fail."""
    text = typical["netlist"]
    sec = _subckt_of(text, "obtau", "xxs2")
    cell = _subckt_of(text, sec, "xxa")
    start = text.index(f".SUBCKT {cell}\n")
    end = text.index(".ENDS", start)
    body = text[start:end]
    # the steered loads are the pfets whose gate is vcmfb and drain an output: cut their gate net
    body2 = re.sub(r"(\nxmlp(?:_u\d+)?\n\+ outp )vcmfb", r"\1vcmfb_open", body)
    body2 = re.sub(r"(\nxmln(?:_u\d+)?\n\+ outn )vcmfb", r"\1vcmfb_open", body2)
    assert body2 != body
    # the AC shape alone may survive it (the delay swing is a one-sided row); the operating point does not
    bad = _ac_check(tmp_path, text[:start] + body2 + text[end:]) + _suite_check(tmp_path)
    rows = specification.rows()
    healthy = {r for r in rows if r in typical and not rows[r].passes(typical[r])}  # noise, as at typical
    assert set(bad) - healthy, f"open CMFB net not caught: failing rows {bad}"


def test_golden_phase_is_the_ideal_plus_the_output_poles_delay(typical):
    """The production test's golden phase (the centred typical part's at the mid code) lags the
    synthesized phase by the near-constant delay of the section outputs' poles, a few ns; far from
    it means the centring or the test tone is wrong."""
    import json
    import math

    g = json.loads((typical["build"] / "sim" / "tt" / "golden_phase.json").read_text())
    extra = (g["ideal_phase_rad"] - g["phase_rad"]) / (2 * math.pi * g["f_hz"])
    assert 1e-9 < extra < 10e-9, f"golden phase lags the ideal by {extra * 1e9:.2f} ns"
    assert 0.9 < g["c_scale"] < 1.1


def _shape_error(netlist: Path, folder: Path) -> float:
    from obtau.cells import top
    from obtau.signoff import trim

    f, h = trim.probe(netlist, folder, nodeset=top.nodeset())
    return trim.shape(f, h) / trim.shape_target() - 1


def test_the_committed_centring_is_reproduced(typical, tmp_path):
    """The time scale is a design step's value (src/obtau/cells/centring.toml), not re-derived here: the
    typical part at the committed C scale must still give the committed shape reading."""
    from obtau.benches import ac

    cen = ac.committed_centring()
    assert cen is not None, "no committed centring: run `make centre`"
    err = _shape_error(typical["build"] / "sim" / "tt" / "obtau_est.spice", tmp_path / "ok")
    assert abs(err - cen["shape_error"]) <= ac.CENTRE_CHECK


def test_a_changed_time_scale_fails_the_centring(typical, tmp_path):
    """Planted: every integrating capacitor 5 % larger (what a changed cell does to the time scale); the
    committed centring no longer holds."""
    from obtau.benches import ac

    text = (typical["build"] / "sim" / "tt" / "obtau_est.spice").read_text()
    # the MIM units of c1p/c1n/c2p/c2n: side x side, so each side by sqrt(1.05)
    bad, n = re.subn(r"(\nxc[12][pn]\n(?:\+ .*\n){2}\+ w=')([0-9.]+)(' l=')([0-9.]+)",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * 1.05 ** 0.5:.4f}{m.group(3)}"
                               f"{float(m.group(4)) * 1.05 ** 0.5:.4f}", text)
    assert n == 8
    path = tmp_path / "obtau_est.spice"
    path.write_text(bad)
    err = _shape_error(path, tmp_path / "bad")
    assert abs(err - ac.committed_centring()["shape_error"]) > ac.CENTRE_CHECK
