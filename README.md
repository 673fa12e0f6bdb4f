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
| `src/obtau/signoff/` | `corners.py` composed kit corners and the CI subset; `trim.py` the production trim test; `run.py` every bench over the corner matrix and the Monte Carlo; `check.py` every measured figure against the specification, brief's limit beside the limit in force |
| `src/obtau/measure.py` | group delay from the phase derivative, least-squares linearity, ripple: shared by every bench |
| `src/obtau/layout/` | layout by Magic Tcl written from Python: `netparse.py` reads the block's netlist, `kit.py` places the kit's single-device generators, `rows.py` rows and the correct-by-construction channel router (metal3 tracks in the channels; metal4 columns in the spine, one central column for a net reached from both stacks, and a column inside the block for a net local to it; a p-tap strip under each input-pair row), `mim.py` unit-capacitor arrays with dummies (interleaved p/n columns, centred by unit), `shield.py` the grounded met5 shield over the delay nodes, `floorplan.py`, `filter.py` the whole flow (GDS written, then both DRC decks, extraction, LVS, layer census and layout check on that file; LEF, picture), `gdsmeasure.py`/`gdscheck.py` the GDS file measured with KLayout's database and judged against the schematic, `parasitics.py` the back-annotation of the integrating nodes and the section outputs |
| `src/obtau/views/` | `symbol.py` xschem symbol, `verilog_a.py` the Verilog-A model (fit, OpenVAF, bench beside the netlist), `datasheet.py` the datasheet from the measured results |
| `views/` | committed small views: `obtau.sym`, `obtau.va`, `obtau.lef` (written by Magic from the layout; `make layout` refreshes it) |
| `docs/` | `synthesis_report.md`, `hand_analysis.md`, `datasheet.md` with its plots (all generated; do not edit) |
| `tests/` | pytest; `tests/cases/` holds inputs the project writes itself (the brief, the ledger of known specification failures) |
| `src/obtau/cells/` | transistor level: `gmcell.py` the pseudo-differential transconductor with CMFB and CM feedforward (each input pair drawn as n identical units of two common-centroid halves, m = 2 n: the Gm ratios that set a section's flatness are device counts), `bias.py` constant-gm core, replicas and enable, `gmloop.py`/`loopbias.py` the replica Gm-setting loop (a measured candidate, not the design), `biquad.py` one all-pass section, `top.py` the filter and the cell calibration loop, `calibrate.py` the cell characterisation bench; `devices.py` the kit devices, every MOS with the junction areas and perimeters Magic extracts (ad/as/pd/ps, else ngspice gives it no junction capacitance) |


## Make targets

| target | deliverable |
|---|---|
| `make synth` | `build/synth.json`, `docs/synthesis_report.md` |
| `make hand` | `docs/hand_analysis.md` (runs small ngspice device decks) |
| `make ideal` (`make sim`) | the ideal behavioural AC bench, full form, against H(s) |
| `make sim-tt` | calibrates the cells, netlists the top at the committed time scale (`src/obtau/cells/centring.toml`, held: the typical part must still meet the production test's reading at code 8 there), runs every transistor-level bench at typical (AC, supply current on/off, noise, PSRR, HD3, enable) and writes `build/schematic/ac_tt_schematic.json` (the schematic's figures: reported beside the extracted netlist's, which the check judges) |
| `make signoff` | the sign-off, full form, of the extracted netlist (judged: `build/extracted`, figures in `build/results`) and of the schematic (beside it: `build/signoff`, figures in `build/schematic`): the production trim code per process corner and per Monte Carlo draw (one tone at 5 MHz against the golden phase, at 27 C, 1.2 V; `signoff/trim.py`), then every bench at typical (extracted), over all 180 FET x resistor x MIM x supply x temperature conditions and the 30 fixed-seed mismatch draws, trimmed (judged) and untrimmed (AC, reported). Each condition's benches run in two ngspice processes, one thread each (`benches/batch.py`; the numbers are those of one process per bench, `tests/test_batch.py`); `--engine single|legacy` runs one process per bench. `make corners` and `make mc` run its two parts |
| `make signoff-ci` | the same in short form at the specification's CI corners and first seeds (what `make test` runs) |
| `make layout` | the whole filter laid out on the back-annotated floorplan and signed off from the GDS file it writes (see *Layout sign-off*): Magic `drc(full)` and KLayout `sky130A_mr.drc` (FEOL, BEOL, off-grid), extraction with coupling capacitance (`obtau.pex.spice`), Netgen LVS read from its log, layer census, layout check; LEF (also copied to `views/obtau.lef`), picture; summary in `build/layout/obtau/summary.json` |
| `make centre` | design step, not part of `make`: centres the time scale on the trim's mid code (the integrating capacitors are scaled until the production test's reading is met at code 8, with the layout's routing estimated on the delay nodes and the section outputs, and the bias resistor's n-diffusion head connections, 155 ohm each as extracted, `cells.top.R_HEAD_EST`: bench-side estimates in `obtau_est.spice` only) and writes `src/obtau/cells/centring.toml` (committed: C scale and the production test's golden phase) |
| `make backannotate` | design step, not part of `make`: calibrate, lay out, extract and read the routing capacitance of the integrating nodes and the section outputs until it settles; writes `src/obtau/cells/route_caps.toml` (committed) |
| `make postlayout` | the CI subset of the extracted view: every bench (short form) on the extracted netlist at typical and the CI corners, trimmed by the same production test (`build/pex`; `make signoff` runs the extracted netlist everywhere) |
| `make speed` | where the sign-off's time goes (ngspice's own accounting of each bench at typical) and the old engine (schematic only, one process per bench, the kit's two OpenMP threads a process) against the new (schematic and extracted, batched, one thread) in one run on this commit: wall and CPU times, the ratio, and whether the old and new schematic figures are identical (`build/speed.json`; `SUBSET=stress` for the stress set) |
| `make views` | `views/obtau.sym` (checked by netlisting with xschem) and `views/obtau.va` fitted to the extracted netlist, compiled by OpenVAF and held within 5 % of its group delay |
| `make datasheet` | `docs/datasheet.md` and `docs/datasheet/*.png` from whatever has been measured |
| `make chirp` | the chirp bench at typical on the ideal H(s), schematic, extracted netlist and Verilog-A model, each trimmed (`build/chirp/typical.json`; see *Chirp compression*) |
| `make check` | the specification table from `build/results/*.json` (the extracted netlist's figures and the layout's area); exits non-zero on any failing row |
| `make ledger` | the one list of figures not met (the ledger) with the figures the last test run measured |
| `make release VERSION=x.y.z` | tags vx.y.z; refused while the ledger holds any row |

The command line: `obtau synth --slope A --tau0 T --order N [--json]`, `obtau report`, `obtau hand`,
`obtau ideal [--form short|full]`, `obtau sim [--form short|full]`,
`obtau signoff [--part all|matrix|mc] [--form short|full] [--runs N] [--ci | --stress | --corner C ...] [--view both|extracted|schematic] [--engine batched|single|legacy]`, `obtau centre`, `obtau backannotate`,
`obtau postlayout`, `obtau views`, `obtau datasheet`, `python -m obtau.layout.filter`,
`obtau check [--require-all] [--json F]`.

`make` runs synthesis, hand analysis, the ideal bench, the typical run, the sign-off and the datasheet,
and ends with the specification table (`make report`); it prints plainly which rows fail where, and
`make check` is the gate that exits non-zero. The sign-off takes the longest (see the datasheet's run times):
on 8 cores the schematic's full sign-off (180 conditions, 30 draws) took 35 minutes; the extracted netlist
with resistance costs about 3.7 times the schematic's CPU time per condition (`make speed` on the stress set),
so its full sign-off is about two hours. Where the time goes: 81 % of one condition is analysis, 86 % the
three transients (HD3, enable, chirp); reading the kit's library is about 2 % (the corners include the
kit's `continuous/` files, loaded lazily), subcircuit expansion 15 %. What was cut: the kit's spinit leaves
ngspice two OpenMP threads, which only spin when one process runs per core (eight parallel HD3 transients:
72 s with two threads, 18 s with one, results bit-identical); a condition's benches share two processes.

`make test` runs the transistor-level flow at typical, the CI subset of the sign-off, the layout with
both DRC decks, LVS and extraction, the post-layout benches, the views and the planted faults (halved
gm device, opened CMFB net; layout: delay-node short, opened CMFB, MIM spacing; a detuned model; a
symbol missing a pin). Where the block does not meet its specification yet, the failing (condition, row) pairs are
listed in `tests/cases/known_failures.toml` (schematic at typical, schematic over the CI subset, post-layout) with the
reason; the test asserts the measured failures are exactly those, so a new failure, or a row that starts to pass, turns CI red.

## The transconductor decision (issue 11)

Hand analysis section 15 holds the measured comparison of the candidate schemes on the specification's
stress set and the choice. Each candidate is a named `FilterDesign` in `src/obtau/design.py`
(`today` is the design; `OBTAU_CANDIDATE=<name>` builds another, `<name>@k` scales its transconductance and
capacitance by k); each ran `OBTAU_CANDIDATE=<name> OBTAU_BUILD=<folder> obtau sim && obtau signoff --stress`,
and `python -m obtau.analysis.candidates <name>=<folder>/build ...` keeps the figures in
`docs/candidates.json`, which the hand analysis reads. The Monte Carlo draws run on `obtau_mc.spice`, the
simulation netlist with every multiplied kit device written as its drawn copies (one mismatch draw per
copy, as the layout has them); the corners run on `obtau_est.spice` (the same circuit, m lumped, 1.7x faster).

## Figures not met and releases

The ledger `tests/cases/known_failures.toml` is the one list of figures not met; no test is skipped
or marked as an expected failure instead. Its sections are held by the tests that measure them:
`[[typical]]` by `tests/test_typical.py`, `[[fail]]` (the CI subset) by `tests/test_signoff_ci.py`,
`[[postlayout]]` by `tests/test_postlayout.py`; each entry is `condition`, `rows` and `reason`. Those
tests leave every figure they measured in `build/ci/ledger/<section>.json`, and `make ledger`
(`python -m obtau.signoff.ledger`) prints the list: each (condition, row), the measured value, the
limit in force (the brief's beside it where revised) and the reason; a pair this run did not
measure is printed as not measured. `.ci/run` ends with the list, whether `make test` passed or
not, and exits with `make test`'s status. `OBTAU_LEDGER=<file>` points the tests and the gate at
another ledger, to plant a fault (e.g. `tests/cases/ledger_extra_row.toml`: `tests/test_typical.py`
must then fail).

A release is cut from a commit whose `.ci/run` passed, with

    make release VERSION=x.y.z     # tags vx.y.z at HEAD (DRY_RUN=1: check only, no tag)

which refuses, with one line and a non-zero exit, while the ledger holds any row; also when the last
test run left no figures in `build/ci/ledger` for a section or measured a failure there (an emptied
ledger is not a measured one), for a version that is not x.y.z, and for a tag that exists. Push the tag with `git push origin vx.y.z`.

## Layout sign-off

What is signed off is the file a user receives, `build/layout/obtau/obtau.gds`
(`python -m obtau.layout.filter`, `make layout`):

- Magic writes the GDS (and the LEF) in a session that only draws and saves: after `drc check` in
  the same session Magic left URPM and HVNTM out of `gds write` (issue 12).
- Two more Magic sessions read that file back (`gds read`): one extracts it (LVS netlist, netlist
  with coupling C), the other runs `drc(full)`, counted from `drc listall why` (not `drc count`).
  KLayout runs `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1` on the same file; these
  checks run side by side, and the file's SHA-256 is compared before and after them.
  Netgen compares the file's extraction with the schematic, with pins and properties; its verdict
  is read from its log (it exits 0 on a mismatch). The kit's Netgen setup passes MOS widths within
  1 %, so `lvs.mos_width_mismatches` holds every MOS width of the schematic to the extraction exactly
  (`LVS ... MOS widths exact`): the kit's generator centres a finger, so a width off the 10 nm grid
  (the 0.545 um input halves of before) was drawn 0.54 or 0.55 um, 0.9 % of a unit's Gm where the
  design sets Gm ratios by counting identical units. Every MOS is now sized on a 10 nm grid per finger
  (`cells.devices.drawn_width`).
- `gdscheck.py` measures the file with KLayout's database (`gdsmeasure.py`, run by `klayout -b`)
  and judges it against what the schematic netlist implies. The **layer census** counts each device
  layer (LVTN, HVNTM, HVI, URPM, NPC, CAPM, poly/diffusion resistor bodies, and the MOS gates
  inside LVTN, HVI, HVNTM, NSDM, PSDM, nwell) against the count per MOS finger, resistor unit and
  MIM unit. The **layout check** looks for a closed p-tap guard ring on vss around each
  transconductor and the bias. It checks that metal5 covers every metal2, metal3, metal4 and capm
  shape of the delay nodes, that every metal5 piece is on vss, that each input-pair row is
  D (A B B A)... D with its dummies on vss and common-centroid pairs, and that the MIM unit count
  of each top-plate net matches the schematic. The extraction guard counts non-zero capacitors
  only, and the summary gives the total capacitance on each delay node.
- A third Magic session reads the same file for the **netlist with resistance**, `obtau.rc.spice`
  (`extresist` on a flattened copy, `layout/rcx.py` to make it fit to simulate: parasitic nodes no
  device, pin or nodeset touches are eliminated by the star-mesh transform, and the nets outside the
  delay nodes, section outputs, bias lines, vcm, the rails and the kit resistors' nets are one node
  again). It is the judged view of the sign-off (`signoff.run.EXTRACTED`, simulated on KLU with Gear integration: with the trapezoidal rule some transients crawled at 0.14 ps steps and held a sign-off for tens of minutes; where both run the figures agree, HD3 within 0.05 dB; two full-form chirps at cold corners still crawl with Gear, see `signoff/run.py`);
  `python -m obtau.layout.rcx` writes `rcx.json` beside it: the largest series resistance from each
  delay node's, bias line's and rail's pin to its sub-nodes and the IR drop at full current.
  `--no-rc` leaves it out, `--rc-all-nets` keeps the resistance of every net; `tests/test_rcx.py`
  holds its R and C counts, the resistance on every delay node, bias line and rail, with planted faults.
- The summary (`checked_file`: path, size, SHA-256) and the datasheet's layout section name the
  checked file.
- The trim DAC on the judged view: the production test's successive-approximation search assumes
  the one-tone reading rises with the code. `trim.code_scan` reads it at all 16 codes of the netlist
  with resistance and `tests/test_rcx.py` holds every step to at least 0.2 of the mean step. The bias
  resistor's n-diffusion segments are 1 um wide (three contacts a head): at 0.5 um each head's single
  contact put about 300 ohm in series with every trim segment, which the kit's resistor model leaves
  out, and code 8 read slower than code 7 (the planted fault puts that resistance back).
- Kit resistors: `kit.res` draws an xhigh_po only at a width the kit offers (0.35, 0.69, 1.41,
  2.85, 5.73 um) with that width's generator, and refuses any other.
  `tests/test_gds_resistor_widths.py` holds every xhigh_po of the schematic to those widths.
- Planted faults (`tests/test_layout_filter.py`) are edits of the written GDS with KLayout:
  URPM or HVNTM deleted (census; URPM also fails LVS), a guard ring cut open, a hole in the shield,
  the shield's via4 removed, an input-pair dummy removed, and a MIM unit removed. Each must be
  caught by its own message. `views/obtau.lef` is checked against the regenerated LEF (pins,
  direction and use, rectangles, size, obstruction layers, exactly). Planted changes to a copy
  show that the comparison catches them. After a circuit change, `make layout` rewrites the view;
  commit it.
- The layout tests fail, never skip, when Magic, Netgen or KLayout is missing.

## Packages

hdl21 7.0.0 and sky130-hdl21 7.0.0 are pinned and installed from PyPI with numpy, scipy, matplotlib and
pytest. Every named package was served; nothing was replaced. The Hdl21 generators write SPICE through
vlsirtools; where the bench or layout needs plain text (pre-layout estimates, the LVS copy) the same
Python edits that SPICE. Magic, Netgen, KLayout (the `klayout` binary in batch), OpenVAF and xschem
are used as installed on PATH. ngspice is run directly in batch
(vlsirtools cannot read ngspice 45 raw files); tables come back through `wrdata`.

## Chirp compression (issue 14)

The block's purpose, shown by a transient bench (`src/obtau/benches/chirp.py`, one template
`templates/chirp.spice` with a short form for CI, 0.5 ns steps, and a full form, 0.1 ns). The stimulus is
derived from the synthesis: a linear chirp from DC to 10 MHz whose length is the synthesized delay swing
over the band (118.8 ns), 0.2 V peak-to-peak differential about the block's `vcm`, cosine-tapered over
10 % of its length at each end (a rectangular chirp's end steps make the envelope singular). The
up-chirp (DC first) is compressed by the falling delay; the down-chirp, in the same transient after it,
is dispersed. From the envelope of the differential output (the magnitude of the analytic signal,
numpy FFT, the output's offset before the chirp subtracted) it measures, per sweep, the compression gain
(output envelope peak over the input's, dB), the -3 dB width, the peak sidelobe level (highest envelope
outside the main lobe) and the peak's time after the chirp's start.

    make chirp        # python -m obtau.benches.chirp --form full: build/chirp/typical.json

runs it at typical on the ideal H(s) (bench-side: the behavioural Gm-C filter in ngspice, and H(s)
applied by FFT to the recorded stimulus), the schematic (`obtau_est.spice`), the extracted netlist
(`obtau.pex.spice`) and the Verilog-A model (`views/obtau.va` through OpenVAF), each trimmed by the
production test, and prints the figures and the time-bandwidth product (a view not built is named, not
measured). The sign-off (`make signoff`, `make signoff-ci`, `make postlayout`) runs the bench at every
trimmed matrix condition and Monte Carlo draw; the figures are reported, not judged: they are stored in
`build/<tag>/<part>.json` beside the specification's figures (keys `chirp_up_gain_db` ...) with the
ideal's in `build/<tag>/chirp_ideal.json`, and the specification table and `obtau check` do not read them.
The datasheet's *Chirp compression* section plots the chirp and the pulses and tabulates min/typ/max of
whatever was measured. `tests/test_chirp.py` holds the schematic's compressed pulse to the ideal's at
typical and shows that a halved gm device (section 2's g12 pair, half its units) moves the pulse's peak
time and gain beyond the spread of the CI Monte Carlo draws. One block's time-bandwidth product is about
1.2 (0.3 per pole): it barely compresses a chirp on its own.

## Block 3 (next release, issue 15): the equiripple group-delay ladder

A sixth-order singly terminated Gm-C ladder all-pass, sized by a Newton-Raphson equiripple
group-delay solver coded from Sahu (IIT Madras, 2021; `../shared/references/`), with even-order
numerator zeros on its lowpass output. Milestone 1 is synthesis, an ideal bench, the hand analysis
and the specification; the transistor level comes later. `make block3` runs all of it (about a
minute); one at a time:

    obtau egd --order 6 --ripple 0.05 [--numerator 4] [--json]   # one solution (JSON keys: D, caps, wc,
                                                                 # delay_extrema, lowpass_db_at_wc; with
                                                                 # --numerator K also num, lowpass_db_at_wc_with_zeros)
    obtau egd --table --ripple 0.05                              # delay-bandwidth product, orders 4..12 (rad and cycles)
    obtau egd --order 6 --ripple 0.05 --peak 1.25                # chapter 4's bandpass-shaped target (peak above 1 at the lowpass w_c)
    python -m obtau.synthesis.egd_report --out docs/block3_synthesis.md      # against the report's figures
    python -m obtau.synthesis.ladder_hand --out docs/block3_hand_analysis.md # hand analysis (one ngspice deck)
    python -m obtau.benches.ladder --form short|full             # ideal Gm-C ladder bench (ngspice), exit 1 on disagreement
    obtau check --spec specification/block3.toml --results build/block3/results [--partial]

| file | what |
|---|---|
| `src/obtau/synthesis/egd.py` | the ladder's state-space model, the N delay extrema, Newton-Raphson over C_1..C_N with a central-difference Jacobian, the report's initialisation and step control (retry with the step size and the jump halved); chapter 4's bandpass-shaped targets (`bandpass`) |
| `src/obtau/synthesis/zeros.py` | the even numerator that flattens the lowpass droop: maximise the smallest in-band magnitude, never above 0 dB, no zero in the band (linear programme, exchange-refined) |
| `src/obtau/synthesis/ladder.py` | the ladder scaled to the band edge, node scaling, the two output summers (all-pass 2 V_1 - Vi; lowpass with zeros read from nodes N, N-2, N-4) |
| `src/obtau/synthesis/egd_report.py`, `ladder_hand.py` | `docs/block3_synthesis.md`, `docs/block3_hand_analysis.md` (generated; do not edit) |
| `src/obtau/benches/ladder.py`, `templates/ladder_ac.spice` | the ideal bench: ideal transconductors in the bench only, group delay with `obtau.measure` |
| `specification/block3.toml` | block 3's target (N, r, K, band edge), bench tolerances, conditions and rows with their reasons; read by the same loader and check as block 1's |
| `tests/test_egd.py`, `test_egd_zeros.py`, `test_block3_bench.py`, `test_block3_spec.py` | solver at N = 4..12, zeros, bench (with a planted 10 % detuned transconductor), specification and hand analysis (`tests/cases/block3/`) |

`obtau egd` rejects an order outside 4..12, a ripple outside (0, 1), a numerator order that is odd
or above N - 2, and a solve that does not converge, with one line on stderr and exit status 2.
