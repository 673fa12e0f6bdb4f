# obtau: make (the default block, end to end as far as the milestones reach) and make test.
# Every target creates the project's venv (.venv) first when it is missing.

PYTHON_SYS ?= $(shell command -v python3.11 || command -v python3)
VENV       := .venv
PY         := $(VENV)/bin/python
OBTAU      := $(VENV)/bin/obtau
JOBS       ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all venv synth hand ideal sim sim-tt centre corners mc signoff signoff-ci layout backannotate postlayout views datasheet check report test clean speed

# The main job: synthesis, hand analysis, the transistor-level filter at typical, the layout and its
# extraction, the sign-off (every bench over typical, the corner matrix and the Monte Carlo on the
# extracted netlist, judged, and on the schematic beside it), the views, the datasheet and the check's table.
all: synth hand ideal sim-tt layout signoff views datasheet report

$(VENV)/.installed: pyproject.toml
	@$(PYTHON_SYS) -c 'import sys; assert sys.version_info[:2] == (3, 11), "Python 3.11 needed, got " + sys.version' 
	$(PYTHON_SYS) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	@touch $@

venv: $(VENV)/.installed

# Synthesis: E(s), sections and the report against the published polynomials
synth: venv
	@mkdir -p build
	$(OBTAU) synth --slope -4 --tau0 6.09 --order 4 --json > build/synth.json
	$(OBTAU) synth --slope -4 --tau0 6.09 --order 4
	$(OBTAU) report --out docs/synthesis_report.md

# Hand analysis and sizing (runs small ngspice device decks)
hand: venv
	$(OBTAU) hand --out docs/hand_analysis.md

# The ideal behavioural bench that proves the measurement code (full form)
ideal: venv
	$(OBTAU) ideal --form full

sim: ideal sim-tt

# The transistor-level filter at typical: cells calibrated, every bench (short form)
sim-tt: venv
	$(OBTAU) sim --form short

# Sign-off (full form) of the extracted netlist (judged) and of the schematic (beside it): production trim
# per process corner and per draw, then every bench at typical, over the FET x resistor x MIM x supply x
# temperature matrix and the 30 fixed-seed Monte Carlo draws; each condition's benches in two ngspice processes
signoff: sim-tt layout
	$(OBTAU) signoff --form full

# Its parts alone
corners: sim-tt layout
	$(OBTAU) signoff --form full --part matrix

mc: sim-tt layout
	$(OBTAU) signoff --form full --part mc

# Where the sign-off's time goes, and the old engine (schematic only, one process a bench, the kit's two
# OpenMP threads) against the new (schematic and extracted, batched) in one run: build/speed.json.
# SUBSET=stress runs the specification's stress set instead of the whole matrix and draws.
speed: sim-tt layout
	$(PY) -m obtau.signoff.speed --form full --subset $(or $(SUBSET),all)

# The CI subset (short form): the specification's extreme corners and first seeds
signoff-ci: sim-tt
	$(OBTAU) signoff --form short --ci

# Layout of the whole filter (Magic Tcl from Python), both DRC decks, LVS, extraction, layout check
layout: sim-tt
	$(PY) -m obtau.layout.filter

# Design step (not part of make): centre the time scale on the mid trim code and write the committed
# c_scale and golden phase (src/obtau/cells/centring.toml); make sim-tt holds the typical part against it
centre: venv
	$(OBTAU) centre

# Design step (not part of make): re-measure the integrating nodes' routing capacitance on the layout
# and iterate it to a fixed point (src/obtau/cells/route_caps.toml, committed)
backannotate: venv
	$(OBTAU) backannotate

# Post-layout, the CI subset (short form): every bench on the extracted netlist at typical and the CI
# corners, trimmed (make signoff runs the extracted netlist everywhere)
postlayout: layout
	$(OBTAU) postlayout --form short

# Hand-over views: xschem symbol and the Verilog-A model (fitted to the extracted netlist when it
# exists, else the schematic; compiled by OpenVAF and checked in ngspice beside the netlist)
views: sim-tt
	$(OBTAU) views

# The datasheet from whatever has been measured (docs/datasheet.md)
datasheet: venv
	$(OBTAU) datasheet

# Every row of the specification against its measured figures; fails unless every row is measured
# and passes (a damaged specification or results file: one line, exit 2)
check: venv
	$(OBTAU) check --json build/check.json

# The partial table without stopping make: what has been measured, and which rows have not been
report: venv
	@$(OBTAU) check --partial --json build/check.json || echo "make: the specification check FAILED at the rows above (make check exits non-zero)"

test: venv
	$(PY) -m pytest -q -ra

# The one list of figures not met: the ledger (tests/cases/known_failures.toml), each (condition, row)
# with the figure the last test run left in build/ci/ledger, the limit and the reason (.ci/run ends with it)
.PHONY: ledger release
ledger: venv
	@$(PY) -m obtau.signoff.ledger

# Cut a release: make release VERSION=x.y.z tags vx.y.z at HEAD; refused (one line, non-zero) while
# the ledger holds any row.  DRY_RUN=1 checks and says what it would tag, and tags nothing.
release: venv
	@$(PY) -m obtau.signoff.ledger release "$(VERSION)" $(if $(DRY_RUN),--dry-run)

clean:
	rm -rf build

# Block 3 (issue 15, next release): the equiripple group-delay ladder -- the delay-bandwidth table
# at the report's ripple, the synthesis report against Sahu (2021), the hand analysis (one small
# ngspice deck), the ideal Gm-C ladder bench (full form) and block 3's specification table
# (nothing is measured at transistor level yet: the partial table names every row)
.PHONY: block3
block3: venv
	$(OBTAU) egd --table --ripple 0.05
	$(PY) -m obtau.synthesis.egd_report --out docs/block3_synthesis.md
	$(PY) -m obtau.synthesis.ladder_hand --out docs/block3_hand_analysis.md
	$(PY) -m obtau.benches.ladder --form full
	@$(OBTAU) check --spec specification/block3.toml --results build/block3/results --partial || echo "make: block 3's specification check FAILED at the rows above"

# The chirp bench (issue 14): a linear chirp over the band, as long as the synthesized delay swing, up
# (compressed) and down (dispersed), on the ideal H(s), the schematic, the extracted netlist and the
# Verilog-A model at typical, each trimmed by the production test (full form; uses the netlists that
# make sim-tt, make layout and make views left, and names the ones missing): build/chirp/typical.json.
# The sign-off runs the same bench at every trimmed point (reported beside the table, not judged).
.PHONY: chirp
chirp: venv
	$(PY) -m obtau.benches.chirp --form full
