# obtau

A fourth-order Gm-C all-pass delay filter with a linear group delay of negative slope, on SKY130 at
1.2 V, for a sensor-node radio that compresses chirps in analog baseband (band DC to 10 MHz). The
transfer function comes from Henk's recursive phase-polynomial procedure (Ferreira et al. 2020,
section 2) for tau_g(W) = -4 W + 6.09, N = 4, with W = 1 at 10 MHz, split into two all-pass
biquads realised as fully differential Gm-C sections.

## Two commands

    make          # the default block end to end, as far as the milestones reach
    make test     # the tests (CI runs this through .ci/run)

Both create the project's venv (`.venv`, Python 3.11, `pip install -e .`) when it is missing. They need
ngspice and the sky130A kit under `$PDK_ROOT/$PDK` (default `/opt/pdk/sky130A`), as on the `chip` machines.

## Where things are (in signal-path order)

| folder | what |
|---|---|
| `specification/obtau.toml` | the one specification file: the brief's table, the limits in force (with the reason for any revision), benches, conditions, corners, seeds |
| `src/obtau/synthesis/` | `henk.py` the recursion and continued fraction (eqs. 1-4); `gmc.py` the Gm-C realisation, its element values and the node model; `report.py` the comparison with the article |
| `src/obtau/analysis/` | the hand analysis: device data from ngspice, kit corner spreads, noise, current, HD3, gain/pole budgets |
| `src/obtau/benches/` | ngspice control-script templates (`templates/`, one per bench, short and full form), the runner, the ideal behavioural bench |
| `src/obtau/signoff/` | `check.py`: every measured figure against the specification, brief's limit beside the limit in force |
| `src/obtau/measure.py` | group delay from the phase derivative, least-squares linearity, ripple: shared by every bench |
| `docs/` | `synthesis_report.md`, `hand_analysis.md` (both generated; do not edit) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself |

| `src/obtau/cells/` | transistor level (milestone 2, in progress): `gmcell.py` the pseudo-differential transconductor with CMFB and CM feedforward, `bias.py` constant-gm core, replica and enable, `biquad.py` one all-pass section, `top.py` the filter and the cell calibration loop, `calibrate.py` the cell characterisation bench |

Layout, sign-off and views arrive with milestones 3 and 4 (issues 4, 5).

## Make targets

| target | deliverable |
|---|---|
| `make synth` | `build/synth.json`, `docs/synthesis_report.md` |
| `make hand` | `docs/hand_analysis.md` (runs small ngspice device decks) |
| `make ideal` (`make sim`) | the ideal behavioural AC bench, full form, against H(s) |
| `make sim-tt` | milestone 2 in progress: calibrates the cells, runs the transistor-level benches at typical (AC, supply current, noise, PSRR, HD3, enable) and writes `build/results/ac_tt_schematic.json` |
| `make corners` | milestone 2 in progress: the production trim code per process corner (5 MHz phase test at 27 C, 1.2 V), then the AC bench over all 180 FET x resistor x MIM x supply x temperature conditions |
| `make mc` | milestone 2 in progress: the specification's fixed-seed mismatch Monte Carlo at typical, each draw trimmed as production test would (AC figures and PSRR; `.options seed` per run) |
| `make check` | the specification table from `build/results/*.json` |

The command line: `obtau synth --slope A --tau0 T --order N [--json]`, `obtau report`, `obtau hand`,
`obtau ideal [--form short|full]`, `obtau sim [--form short|full]`, `obtau corners [--trim]`, `obtau mc [--runs N]`,
`obtau check [--require-all]`.

`make` does not run `sim-tt` yet: the transistor-level filter does not yet meet every row at typical,
and over the corners it does not yet hold together, while `make` must stay green. Run `make sim-tt && make check` (or
`make corners && make check`) to see where it stands.

## Packages

hdl21 7.0.0 and sky130-hdl21 7.0.0 are pinned and installed from PyPI with numpy, scipy, matplotlib and
pytest. Every named package was served; nothing was replaced. ngspice is run directly in batch
(vlsirtools cannot read ngspice 45 raw files); tables come back through `wrdata`.
