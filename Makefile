BENCH ?= reg
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all tables bench test signoff pending convergence robustness

all: test signoff

tables:
	cd sizing && $(PYTHON) mos_tables.py && $(PYTHON) unit_curves.py && $(PYTHON) gate_delays.py

bench:
	signoff sim signoff/hydep.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/hydep.toml

convergence:
	$(PYTHON) -m measure.convergence fullscale
	$(PYTHON) -m measure.convergence reg

robustness:
	$(PYTHON) -m measure.robustness --jobs $(JOBS)

pending:
	@cat signoff/pending
