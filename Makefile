# ---------------------------------------------------------------------------
# Makefile    main job, tests and sign-off of hakpuf
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# One core power-up holds about 2.2 GB and the two-die bench about 5 GB, so
# eight runs at once ran a 24 GB machine out of memory.
JOBS    ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))
MAIN    := build/main

# Bench post scripts call python3, so the project's environment goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all run test pytest pending clean

all: run

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest

# ---------------------------------------------------------------------------
# Main job: one power-up and readout at typical, seed 1
# ---------------------------------------------------------------------------

# The tool draws mismatch two seeds at a time; seed 1 is shown.
run: $(PYTHON)
	signoff sim signoff/hakpuf.toml readout --corner tt --samples 2 -j 2 --out $(MAIN)
	$(PYTHON) -m hakpuf.bench identity $(MAIN)/spec/readout/tt_sample_1

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest
	@status=0; \
	for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q

pending:
	@echo "Open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
