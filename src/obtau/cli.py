"""Command line: `obtau synth --slope A --tau0 T --order N [--json]` and friends."""

from __future__ import annotations

import argparse
import json
import math
import sys

import numpy as np

from .synthesis import SynthesisError, synthesize

EXIT_BAD_INPUT = 2


class _Parser(argparse.ArgumentParser):
    """argparse that reports a bad command line in one line, exit status 2."""

    def error(self, message: str) -> None:  # noqa: D401
        sys.stderr.write(f"obtau: error: {message}\n")
        sys.exit(EXIT_BAD_INPUT)


def _number(text: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not math.isfinite(v):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return v


def _integer(text: str) -> int:
    try:
        return int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text!r}") from None


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def _print_text(res) -> None:
    print(f"target   tau_g(W) = {res.slope:g}*W + {res.tau0:g}, order {res.order}")
    print("E(s)     " + " ".join(_fmt(c) for c in res.E) + "   (monic, highest power first)")
    print("roots    " + ", ".join(f"{r.real:.6g}{r.imag:+.6g}j" for r in res.roots))
    for k, (a, b) in enumerate(res.biquads, 1):
        print(f"biquad {k} s^2 + {_fmt(a)} s + {_fmt(b)}")
    for c in res.first_order:
        print(f"first    s + {_fmt(c)}")
    print(f"hurwitz  {'yes' if res.hurwitz else 'no'}")
    print(f"phase error max at prescribed points: {res.phase_error_max:.3e} rad")


def cmd_synth(args: argparse.Namespace) -> int:
    try:
        res = synthesize(args.slope, args.tau0, args.order)
    except SynthesisError as exc:
        sys.stderr.write(f"obtau: error: {exc}\n")
        return EXIT_BAD_INPUT
    if args.json:
        print(json.dumps(res.to_dict()))
    else:
        _print_text(res)
    return 0


def _write(text: str, out: str | None) -> None:
    from .textout import emit

    emit(text, out)


def cmd_report(args: argparse.Namespace) -> int:
    from .synthesis.report import markdown

    _write(markdown(), args.out)
    return 0


def cmd_hand(args: argparse.Namespace) -> int:
    from .analysis.hand import render

    _write(render(), args.out)
    return 0


def cmd_ideal(args: argparse.Namespace) -> int:
    from . import specification
    from .benches import ideal

    tol = specification.load()["ideal_bench"]["tolerance_pct"]
    print(f"ideal behavioural bench ({args.form} form): ngspice AC against H(s)")
    r = ideal.run(args.form)
    m, h = r["measured"], r["from_H"]
    print(f"  points {r['points']}; group delay error max {r['delay_error_max_pct']:.2e} % at "
          f"{r['delay_error_at_hz']/1e6:.4g} MHz (tolerance {tol:g} %)")
    for key, unit, scale in (("delay_dc_s", "ns", 1e9), ("delay_edge_s", "ns", 1e9), ("delay_swing_s", "ns", 1e9),
                             ("linearity_pct", "%", 1.0), ("ripple_db", "dB", 1.0)):
        print(f"  {key:14s} ngspice {m[key]*scale:10.4f} {unit:3s} H(s) {h[key]*scale:10.4f} {unit}")
    ok = r["delay_error_max_pct"] <= tol
    print("  ideal bench: " + ("agrees with H(s)" if ok else "DISAGREES with H(s)"))
    return 0 if ok else 1


def cmd_sim(args: argparse.Namespace) -> int:
    from .benches import ac

    print(f"transistor-level AC bench ({args.form} form), typical: calibrating cells, then AC")
    fig = ac.run_typical(args.form)
    print(f"  delay at DC {fig['delay_dc_s']*1e9:.1f} ns, at 10 MHz {fig['delay_edge_s']*1e9:.1f} ns")
    print(f"  delay swing {fig['swing_pct']:.1f} % of the ideal, linearity {fig['linearity_pct']:.2f} % of swing, "
          f"ripple {fig['ripple_db']:.3f} dB, band edge {fig['band_edge_hz']/1e6:.1f} MHz")
    print(f"  current {fig['active_current']:.1f} uA on, {fig['off_current']:.2f} nA off; noise {fig['noise']:.0f} uVrms; "
          f"PSRR {fig['psrr']:.1f} dB; HD3 {fig['hd3']:.1f} dBc; enable to settled {fig['enable_time']:.2f} us")
    print("  written to build/schematic/ac_tt_schematic.json (the schematic's figures; obtau check judges the extracted "
          "netlist's, make signoff)")
    return 0


def cmd_centre(args: argparse.Namespace) -> int:
    from .benches import ac

    print("time-scale centring (design step): calibrate, centre on the mid trim code, write the committed values")
    ac.run_typical("short", recentre=True)
    print(f"wrote {ac.CENTRING} (commit it)")
    return 0


def cmd_signoff(args: argparse.Namespace) -> int:
    """The sign-off of the extracted netlist (judged: typical and the matrix, and the draws) with the schematic's
    beside it; --ci, --stress and --corner are studies (the schematic unless --view says otherwise)."""
    from .benches import ngspice
    from .signoff import check, corners, run

    parts = ("matrix", "mc") if args.part == "all" else (args.part,)
    cs, n, tag = None, args.runs or None, "signoff"
    if args.ci:
        cs, n, tag = corners.ci_corners(), args.runs or corners.ci_runs(), "ci"
    elif args.stress:
        cs, n, tag = corners.stress_corners(), args.runs or corners.stress_runs(), "stress"
    if args.corner:  # named conditions only (a study: e.g. the noise-current Pareto of hand analysis section 15)
        cs, tag = [corners.parse(c) for c in args.corner], "study"
    study = tag != "signoff"
    views = {"both": ("extracted", "schematic"), "extracted": ("extracted",), "schematic": ("schematic",)}[
        args.view or ("schematic" if study else "both")]
    for view in views:
        if view == "extracted":
            try:
                ev = run.extracted_view()
            except ngspice.SimError as exc:
                sys.stderr.write(f"obtau: error: {exc}\n")
                return EXIT_BAD_INPUT
            res = run.signoff(args.form, parts, corners=cs if study else [corners.typical()] + corners.matrix(),
                              mc_runs=n, tag=f"{tag}_extracted" if study else "extracted", engine=args.engine,
                              results="postlayout" if study else "results", **ev)
        else:
            res = run.signoff(args.form, parts, corners=cs, mc_runs=n, tag=tag, engine=args.engine,
                              results=check.SCHEMATIC)
        for part, r in res.items():
            print(f"\n{view}, {part}:")
            print(run.table(r))
    print("\nwritten under build/results (the extracted netlist's, trimmed: held by obtau check), build/schematic "
          "(the schematic's, beside them) and build/untrimmed (reported)")
    return 0


def cmd_backannotate(args: argparse.Namespace) -> int:
    """Iterate: calibrate and netlist with the current routing capacitance, lay out, extract, read the
    integrating and output nodes' routing capacitance, until it moves less than --tol between iterations."""
    from .benches import ac, ngspice
    from .cells import top
    from .layout import filter as lf
    from .layout import parasitics

    pex = ngspice.BUILD / "layout" / "obtau" / "obtau.pex.spice"
    prev = top.route_caps()
    for it in range(1, args.iterations + 1):
        print(f"back-annotation {it}/{args.iterations}: calibrate and netlist (routing C {_caps_ff(prev)} fF), lay out, extract")
        ac.run_typical("short", progress=lambda s: None, recentre=True)
        lf.main(["--no-klayout", "--no-lvs", "--no-rc"] + (["--free-floorplan"] if it == 1 and args.free else []))
        caps = parasitics.read(pex)
        plan = json.loads((pex.parent / "summary.json").read_text())["floorplan"]
        new = tuple(tuple(caps[k].get(n, 0.0) for n in top.ROUTE_NODES) for k in sorted(caps))
        if prev and len(prev) == len(new) and it > 2:  # damped from the third pass on
            caps = {k + 1: {n: (a + b) / 2 for n, a, b in zip(top.ROUTE_NODES, nw, pv)} for k, (nw, pv) in enumerate(zip(new, prev))}
        top.write_route_caps(caps, f"iteration {it}", plan)
        moved = max((abs(a - b) / max(b, 1e-15) for n, o in zip(new, prev) for a, b in zip(n, o)), default=1.0)
        print(f"  extracted routing C per side {_caps_ff(new)} fF; largest change {100 * moved:.1f} %")
        if prev and len(prev) == len(new) and moved < args.tol:
            print(f"converged: {top.ROUTE_CAPS} (re-run make sim-tt and make layout to use it)")
            return 0
        prev = new
    print(f"not converged within {args.iterations} iterations: {top.ROUTE_CAPS} holds the last extraction")
    return 1


def _caps_ff(caps) -> str:
    from .cells.top import ROUTE_NODES

    return "; ".join(f"s{k + 1} " + " ".join(f"{n} {c * 1e15:.0f}" for n, c in zip(ROUTE_NODES, cs))
                     for k, cs in enumerate(caps)) or "none"


def cmd_postlayout(args: argparse.Namespace) -> int:
    """The benches on the extracted netlist at typical and the CI corners, trimmed by the same test."""
    from .benches import ngspice
    from .signoff import corners, run

    try:
        ev = run.extracted_view()
    except ngspice.SimError as exc:
        sys.stderr.write(f"obtau: error: {exc}\n")
        return EXIT_BAD_INPUT
    cs = [corners.typical()] + corners.ci_corners()
    res = run.signoff(args.form, ("matrix",), corners=cs, tag="pex", chirp_bench=args.form == "full",
                      results="postlayout", **ev)
    print(run.table(res["matrix"]))
    print("written to build/postlayout/pex_matrix.json and build/pex/ (the CI subset of the extracted view: "
          "make signoff judges the whole matrix)")
    return 0


def cmd_datasheet(args: argparse.Namespace) -> int:
    from .views import datasheet

    datasheet.render()
    print("wrote docs/datasheet.md and its plots in docs/datasheet/")
    return 0


def cmd_views(args: argparse.Namespace) -> int:
    from .views import symbol, verilog_a

    print(f"wrote {symbol.write()}")
    r = verilog_a.make()
    print(f"wrote {verilog_a.VIEW} (fitted to the {r['reference']} netlist at typical)")
    print(f"  group delay: largest error {r['delay_error_pct']:.2f} % over the band; gain {r['gain_model']:.4f} "
          f"against {r['gain_ref']:.4f}; enable-to-settled {r['settle_model_us']:.2f} us against "
          f"{r['settle_ref_us']:.2f} us")
    print(f"  the same enable transient: {r['tran_model_s']:.2f} s on the model, {r['tran_ref_s']:.2f} s on the "
          f"netlist ({r['speedup']:.0f}x faster)")
    return 0


def cmd_check(args: argparse.Namespace) -> int:
    from .signoff import check

    return check.main(args.rest)


def cmd_egd(args: argparse.Namespace) -> int:
    """Equiripple group-delay synthesis of the singly terminated Gm-C ladder (block 3)."""
    from .synthesis import egd, zeros

    try:
        if args.table:
            egd.check_inputs(egd.ORDER_MIN, args.ripple)
            print(egd_table(args.ripple))
            return 0
        if args.order is None:
            raise egd.EgdError("--order is required (or --table)")
        egd.check_inputs(args.order, args.ripple)
        if args.numerator is not None and (args.numerator < 0 or args.numerator % 2 or args.numerator > args.order - 2):
            raise egd.EgdError(f"--numerator {args.numerator} must be even and between 0 and N - 2 = {args.order - 2}")
        if args.peak is None:
            res = egd.synthesize(args.order, args.ripple)
        else:
            res = egd.bandpass(args.order, args.ripple, args.peak)
        num = zeros.flatten(res, args.numerator) if args.numerator is not None else None
    except egd.EgdError as exc:
        sys.stderr.write(f"obtau: error: {exc}\n")
        return EXIT_BAD_INPUT
    d = {
        "order": res.order,
        "ripple": res.ripple,
        "D": [float(c) for c in res.D],
        "caps": [float(c) for c in res.caps],
        "wc": res.wc,
        "delay_extrema": [float(t) for t in res.ext.tau],
        "delay_extrema_w": [float(w) for w in res.ext.w],
        "extrema_error": res.extrema_error,
        "hurwitz": res.hurwitz,
        "lowpass_db_at_wc": res.lowpass_db_at_wc(),
        "delay_bandwidth_rad": res.delay_bandwidth_rad,
        "peak": res.peak,
    }
    if num is not None:
        d["num"] = [float(c) for c in num]
        d["lowpass_db_at_wc_with_zeros"] = zeros.figures(res, num)["at_wc_db"]
    if args.json:
        print(json.dumps(d))
        return 0
    if res.peak == 1.0:
        print(f"equiripple group delay: order {res.order}, ripple {res.ripple:g} s (all-pass delay peaks at 1 s)")
    else:
        print(f"bandpass-shaped equiripple group delay (chapter 4): order {res.order}, peak {res.peak:g} s, ripple "
              f"{res.ripple:g} s, cut-off at the lowpass filter's w_c; DC value free ({res.ext.tau[0]:.6g} s)")
    print("caps     " + " ".join(_fmt(c) for c in res.caps) + "   (C1 .. CN from the input node, Gm = 1 S)")
    print("D(s)     " + " ".join(_fmt(c) for c in res.D) + "   (ascending, d0 = 1)")
    print("extrema  " + " ".join(f"{t:.9f}" for t in res.ext.tau) + f"   (largest error {res.extrema_error:.1e} s)")
    print(f"wc       {res.wc:.6g} rad/s (last crossing of {res.peak:g} - r); delay-bandwidth {res.delay_bandwidth_rad:.4f} rad")
    print(f"hurwitz  {'yes' if res.hurwitz else 'no'}; Newton iterations {res.trace.iterations} in {len(res.trace.tries)} tries")
    print(f"lowpass 1/D at wc: {d['lowpass_db_at_wc']:.3f} dB")
    if num is not None:
        print("num      " + " ".join(_fmt(c) for c in num) + "   (coefficients of s^0, s^2, s^4, ...)")
        print(f"lowpass N/D at wc: {d['lowpass_db_at_wc_with_zeros']:.3f} dB")
    return 0


def egd_table(ripple: float) -> str:
    """Delay-bandwidth product of the equiripple ladders of order 4 .. 12 (the report's figure 2.9)."""
    from .synthesis import egd

    lines = [f"delay-bandwidth product, ripple {ripple:g} (peak delay 1 s, wc the last crossing of 1 - r)",
             "order  wc (rad/s)  tau x wc (rad)  tau x fc (cycles)  per order (rad)"]
    for n in range(egd.ORDER_MIN, egd.ORDER_MAX + 1):
        r = egd.synthesize(n, ripple)
        dbw = r.delay_bandwidth_rad
        lines.append(f"{n:5d}  {r.wc:10.4f}  {dbw:14.4f}  {dbw / (2 * math.pi):17.4f}  {dbw / n:15.4f}")
    return "\n".join(lines)


def build_parser() -> argparse.ArgumentParser:
    p = _Parser(prog="obtau", description="obtau all-pass delay filter tools")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    s = sub.add_parser("synth", help="synthesise E(s) for tau_g = slope*W + tau0")
    s.add_argument("--slope", type=_number, required=True, help="A in tau_g = A*W + tau0")
    s.add_argument("--tau0", type=_number, required=True, help="tau0 in tau_g = A*W + tau0")
    s.add_argument("--order", type=_integer, required=True, help="filter order N, 1..12")
    s.add_argument("--json", action="store_true", help="print one JSON object")
    s.set_defaults(func=cmd_synth)
    r = sub.add_parser("report", help="synthesis report against the published polynomials")
    r.add_argument("--out", help="write the markdown here")
    r.set_defaults(func=cmd_report)
    h = sub.add_parser("hand", help="hand analysis and sizing (runs small ngspice decks)")
    h.add_argument("--out", help="write the markdown here")
    h.set_defaults(func=cmd_hand)
    i = sub.add_parser("ideal", help="ideal behavioural AC bench against H(s)")
    i.add_argument("--form", choices=("short", "full"), default="short")
    i.set_defaults(func=cmd_ideal)
    sm = sub.add_parser("sim", help="transistor-level AC bench at typical (milestone 2, in progress)")
    sm.add_argument("--form", choices=("short", "full"), default="short")
    sm.set_defaults(func=cmd_sim)
    ce = sub.add_parser("centre", help="design step: centre the time scale and write src/obtau/cells/centring.toml")
    ce.set_defaults(func=cmd_centre)
    so = sub.add_parser("signoff", help="every bench over the corner matrix and the fixed-seed Monte Carlo")
    so.add_argument("--part", choices=("all", "matrix", "mc"), default="all")
    so.add_argument("--form", choices=("short", "full"), default="full")
    so.add_argument("--runs", type=_integer, default=0, help="Monte Carlo seeds (default: the specification's)")
    so.add_argument("--ci", action="store_true", help="the CI subset: the specification's CI corners and seeds")
    so.add_argument("--stress", action="store_true", help="the candidate-selection stress set (specification [stress])")
    so.add_argument("--corner", action="append", default=[], help="a condition fet/res/cap/<vdd>V/<temp>C (repeatable; "
                    "with --part matrix: only these)")
    so.add_argument("--view", choices=("both", "extracted", "schematic"), default=None,
                    help="the netlists signed off (default: both for the sign-off, the schematic for a study)")
    from .signoff.run import ENGINES

    so.add_argument("--engine", choices=ENGINES, default=ENGINES[0],
                    help="batched: a condition's benches in two ngspice processes; single: one a bench; legacy: "
                    "one a bench with the kit's two OpenMP threads (the speed comparison)")
    so.set_defaults(func=cmd_signoff)
    ba = sub.add_parser("backannotate", help="routing capacitance of the integrating nodes from the layout, "
                        "iterated to a fixed point (writes src/obtau/cells/route_caps.toml)")
    ba.add_argument("--iterations", type=_integer, default=4)
    ba.add_argument("--tol", type=_number, default=0.03)
    ba.add_argument("--free", action="store_true", help="search a new floorplan in the first pass")
    ba.set_defaults(func=cmd_backannotate)
    pl = sub.add_parser("postlayout", help="every bench on the extracted netlist at typical and the CI corners")
    pl.add_argument("--form", choices=("short", "full"), default="short")
    pl.set_defaults(func=cmd_postlayout)
    ds = sub.add_parser("datasheet", help="the datasheet from the measured results (docs/datasheet.md)")
    ds.set_defaults(func=cmd_datasheet)
    vw = sub.add_parser("views", help="symbol and Verilog-A model (fitted and checked against the netlist)")
    vw.set_defaults(func=cmd_views)
    eg = sub.add_parser("egd", help="block 3: equiripple group-delay synthesis of the Gm-C ladder")
    eg.add_argument("--order", type=_integer, default=None, help="ladder order N, 4..12")
    eg.add_argument("--ripple", type=_number, required=True, help="delay ripple r, 0 < r < 1 (s; peak delay 1 s)")
    eg.add_argument("--numerator", type=_integer, default=None,
                    help="order K of the even lowpass numerator (0, 2, .., N - 2): zeros that flatten the droop")
    eg.add_argument("--json", action="store_true", help="print one JSON object")
    eg.add_argument("--table", action="store_true", help="the delay-bandwidth table of orders 4..12 at this ripple")
    eg.add_argument("--peak", type=_number, default=None,
                    help="chapter 4: a bandpass-shaped delay peaking at PEAK (> 1) with the lowpass filter's w_c")
    eg.set_defaults(func=cmd_egd)
    c = sub.add_parser("check", help="hold every measured figure against the specification", add_help=False)
    c.add_argument("rest", nargs=argparse.REMAINDER)
    c.set_defaults(func=cmd_check)
    return p


def main(argv: list[str] | None = None) -> int:
    import signal

    signal.signal(signal.SIGPIPE, signal.SIG_DFL)  # `obtau ... | head` ends quietly, as a shell tool should
    np.seterr(all="ignore")
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["check"]:  # its own options (argparse's REMAINDER drops leading ones in a subparser)
        from .signoff import check

        return check.main(argv[1:])
    args = build_parser().parse_args(argv)
    from .specification import SpecError

    try:
        return args.func(args)
    except SpecError as exc:  # a damaged specification file: one line, never a traceback
        sys.stderr.write(f"obtau: error: {exc}\n")
        return EXIT_BAD_INPUT


if __name__ == "__main__":
    sys.exit(main())
