# ---------------------------------------------------------------------------
# Makefile    main job, tests and sign-off of hakpuf
# ---------------------------------------------------------------------------

SHELL   := /bin/bash
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# Runs at once, from the free memory and the peaks of the benches. The two
# runs of the two-macro uniqueness bench may meet, and every other run holds
# at most one macro. Peaks in MB, measured (README.md) with a 10 % margin.
PEAK_MACRO_MB     := 3400
PEAK_TWO_MACRO_MB := 6800
JOBS ?= $(shell free_mb=$$(awk '/^MemAvailable/ {print int($$2 / 1024)}' /proc/meminfo); \
            n=$$(( 2 + (free_mb - 2 * $(PEAK_TWO_MACRO_MB)) / $(PEAK_MACRO_MB) )); \
            cores=$$(nproc); \
            [ $$n -gt $$cores ] && n=$$cores; [ $$n -lt 1 ] && n=1; echo $$n)
MAIN    := build/main

# Bench post scripts call python3, so the project's environment goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all run test pytest pending clean

all: run

$(PYTHON):
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy scipy

# ---------------------------------------------------------------------------
# Main job: one power-up and readout at typical, seed 1
# ---------------------------------------------------------------------------

# signoff sim draws mismatch two seeds at a time, so seed 2 runs beside the
# seed 1 that is shown.
run: $(PYTHON) layout
	signoff sim signoff/hakpuf.toml readout --corner tt --samples 2 -j 2 --out $(MAIN)
	$(PYTHON) -m hakpuf.bench identity $(MAIN)/spec/readout/tt_sample_1

# ---------------------------------------------------------------------------
# Runs outside CI
# ---------------------------------------------------------------------------

CROSSINGS        := ss,ff_hot_low,ff_cold_high,ss_hot_low,sf_cold,sf,fs,fs_hot,ss_rc_low,ff_rc_high
CROSSING_BENCHES := skew remanence keeper readpath ramp_schedule dis_driver discharge cell_ramp

.PHONY: readout-schematic crossings keeper-sweep klu-check model-repeat plots

# Every deck at tt, seeds 1 and 2, with and without KLU, for the figures
# before and after. The copies without KLU live under build/klu.
KLU_BENCHES := powerup temperature uniqueness discharge readout ramp skew remanence readpath keeper

klu-check: $(PYTHON) layout
	mkdir -p build/klu/benches
	for deck in benches/*.sp; do sed '/^\.option klu$$/d' $$deck >build/klu/$$deck; done
	sed 's|"benches/\([a-z_]*\.sp\)"|"build/klu/benches/\1"|' signoff/hakpuf.toml >build/klu/hakpuf.toml
	signoff sim build/klu/hakpuf.toml $(KLU_BENCHES) --corner tt --samples 2 -j $(JOBS) --out build/klu/without
	signoff sim signoff/hakpuf.toml $(KLU_BENCHES) --corner tt --samples 2 -j $(JOBS) --out build/klu/with

# Keeper width and length on the tied-ramp spread over the noise, tt, seeds 1 and 2
keeper-sweep: $(PYTHON)
	$(PYTHON) benches/sweep_keeper.py --jobs 3

# 1e5 seeded power-ups of eight drawn dies for each corner and seed of the
# recorded model inputs, beside the closed forms
# Datasheet plots from the last make test and make run
plots: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) doc/plots.py build/signoff/hakpuf/spec $(MAIN)/spec/readout/tt_sample_1 --out doc

model-repeat: $(PYTHON)
	$(PYTHON) -m hakpuf.model repeat benches/model_inputs.csv

# The schematic readout at every corner, kept beside the extracted one in CI.
# The deck probes cell nets by their extracted names, so a renamed copy runs.
# signoff/schematic/readout.toml judges the energy at tt and the bits at
# every corner, each on its own bench of that copy.
SCHEMATIC := build/readout_schematic

readout-schematic: $(PYTHON)
	mkdir -p $(SCHEMATIC)
	sed 's/}_q)/}.q)/g; s/}_qb)/}.qb)/g' benches/readout.sp >$(SCHEMATIC)/readout.sp
	signoff sim signoff/schematic/readout.toml readout_typical --schematic --corner tt \
	    --samples 2 -j $(JOBS) --out $(SCHEMATIC)/typical
	signoff sim signoff/schematic/readout.toml readout_corners --schematic --corner ss,ff,sf,fs \
	    --samples 2 -j $(JOBS) --out $(SCHEMATIC)/corners

# ramp_schedule, discharge and cell_ramp draw mismatch, so they run with two samples.
# With --samples the tool also draws samples for a bench whose rows have none,
# so the others run without it. Each bench has its own folder. A discharge
# run holds about 3.1 GB, so JOBS may need to be lower than the cores allow.
crossings: $(PYTHON) layout
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
	    case $$bench in ramp_schedule|discharge|cell_ramp) samples="--samples 2" ;; *) samples="" ;; esac; \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $(CROSSINGS) $$samples \
	        -j $(JOBS) --out build/crossings/$$bench || status=1; \
	done; \
	exit $$status

# Clamp reset noise on the extracted core, an estimate from seeded charges,
# at every corner. Each run holds two power-up decks at once.
RESET_NOISE_CORNERS := tt ss ff sf fs

.PHONY: reset-noise

reset-noise: $(PYTHON) layout
	for corner in $(RESET_NOISE_CORNERS); do \
	    $(PYTHON) benches/reset_noise.py --corner $$corner || exit 1; \
	done

# ---------------------------------------------------------------------------
# Sequencer
# ---------------------------------------------------------------------------

.PHONY: sequencer sequencer-lint flow

# Bench and reset test under Icarus
sequencer:
	sh tb/run.sh

# Lint, and a generic synthesis that must leave no undriven or looped net
sequencer-lint:
	verilator --lint-only -Wall rtl/hakpuf_seq.sv
	mkdir -p build/sequencer
	yosys -q -l build/sequencer/synth.log \
	    -p 'read_slang rtl/hakpuf_seq.sv --top hakpuf_seq; synth -top hakpuf_seq; check -assert; tee -o build/sequencer/synth_stat.txt stat'
	grep -E '^ +[0-9]+ +cells$$' build/sequencer/synth_stat.txt

# Stock OpenROAD flow on sky130hd, timed at the slow and fast corners
flow:
	bash flow/run.sh

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test: pytest sequencer-lint layout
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

# ---------------------------------------------------------------------------
# Layout of the core
# ---------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# Magic exits 0 after a Tcl error, so the GDS itself is the test.
layout:
	mkdir -p build/layout
	rm -f build/layout/hakpuf_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hakpuf_core.tcl </dev/null >build/layout.log 2>&1 || true
	@test -s build/layout/hakpuf_core.gds || { tail -20 build/layout.log; exit 1; }

layout-png: layout
	$${PYTHON_EXE:-python3} layout/plot_core.py build/layout/hakpuf_core.gds doc/hakpuf_core.png
