# obtau: make (the default block, end to end as far as the milestones reach) and make test.
# Every target creates the project's venv (.venv) first when it is missing.

PYTHON_SYS ?= $(shell command -v python3.11 || command -v python3)
VENV       := .venv
PY         := $(VENV)/bin/python
OBTAU      := $(VENV)/bin/obtau
JOBS       ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: all venv synth hand ideal sim sim-tt corners mc check test clean

all: synth hand ideal check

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

sim: ideal

# Milestone 2 in progress: the transistor-level filter at typical (cells calibrated, AC bench)
sim-tt: venv
	$(OBTAU) sim --form short

# Milestone 2 in progress: the AC bench over the full corner matrix, with the production trim code
# of each process corner (needs sim-tt first)
corners: sim-tt
	$(OBTAU) corners --form short --trim

# Milestone 2 in progress: 30 fixed-seed mismatch runs at typical, AC and PSRR (needs sim-tt first)
mc: sim-tt
	$(OBTAU) mc --form short --trim

# Every measured figure against the specification
check: venv
	$(OBTAU) check

test: venv
	$(PY) -m pytest -q -ra

clean:
	rm -rf build
