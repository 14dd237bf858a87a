# Andivo build and check targets

# Python steps run in the project's virtual environment, because the system's python3 is
# externally managed. Its bin goes first on PATH so that signoff's post scripts use it too.
VENV := .venv
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# One BLAS thread a process, because the benches' post scripts run beside ngspice on every core
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

CONFIG ?= signoff/andivo.toml
BENCH ?= pulse
CORNER ?= tt
VARIANT ?= base
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Charge amplifier cores: base (nfet_01v8 input device, as specified) and ln (nfet_01v8_lvt)
VARIANTS := base ln

.PHONY: all setup tables cases bench test model sweeps sweep-linearity sweep-noise sweep-temperature layout extract layout-png \
	plots signoff check clean enc-record crossings detector-record input-noise

all: check

# Virtual environment with requirements.txt
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	touch $@

tables: setup
	$(PYTHON) tools/gmid.py --corner tt --temp 27 --out tables

# Input device noise and ENC for both cores' candidates
input-noise: setup
	$(PYTHON) tools/input_noise.py

cases: setup
	PYTHONPATH=. $(PYTHON) tests/cases/make_cases.py

bench: model extract
	signoff sim $(CONFIG) $(BENCH) -D variant=$(VARIANT) --corner $(CORNER)

# ENC attempt record: make enc-record VARIANT=base|ln ATTEMPT=N STATE="what changed"
# The base's records keep their old names, enc_attempt_N.txt.
RECORD_SUFFIX := $(if $(filter base,$(VARIANT)),,_$(VARIANT))
enc-record: setup
	@test -n "$(ATTEMPT)" -a -n "$(STATE)" || { echo "set ATTEMPT and STATE"; exit 1; }
	$(PYTHON) tools/record.py --bench noise --corners tt,ss_cold,ff_hot --variant $(VARIANT) \
		--title "ENC attempt $(ATTEMPT), $(VARIANT) variant" --state "$(STATE)" \
		--command "make enc-record VARIANT=$(VARIANT) ATTEMPT=$(ATTEMPT) STATE=" \
		--out doc/records/enc_attempt$(RECORD_SUFFIX)_$(ATTEMPT).txt

# ENC against detector capacitance at tt, with the CSA loop's margin and the gain beside each point,
# for every core in VARIANTS: make detector-record VARIANTS="base ln"
detector-record: setup extract
	$(PYTHON) tools/detector.py --variants $(VARIANTS) \
		--command "make detector-record VARIANTS=\"$(VARIANTS)\"" \
		--out doc/records/enc_detector_capacitance.txt

test: setup
	$(PYTHON) -m pytest -q tests

# Verilog-A model, compiled by OpenVAF into build/models
model: build/models/andivo.osdi

build/models/andivo.osdi: models/andivo.va
	mkdir -p build/models
	openvaf $< -o $@

# Charge amplifier layout of each core, drawn into build/gds/VARIANT (never committed)
layout: setup
	for variant in $(VARIANTS); do \
		mkdir -p build/gds/$$variant && $(PYTHON) layout/csa.py build/gds/$$variant $$variant || exit 1; \
	done

# Magic's extraction of the drawn cells, with parallel fingers merged for simulation.
# signoff extract writes build/extracted/CELL.spice, so the cores are extracted one after the other.
extract: layout
	for variant in $(VARIANTS); do \
		signoff extract signoff/csa.toml -D variant=$$variant -D merged= --out build/signoff/extract-$$variant || exit 1; \
		mkdir -p build/extracted/$$variant/merged; \
		for cell in csa_amp csa_feedback csa; do \
			$(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$$variant/merged/$$cell.spice || exit 1; \
		done; \
	done

# Layout picture for the documents, through KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	for variant in $(VARIANTS); do \
		$(KLAYOUT_PYTHON) layout/plot.py build/gds/$$variant/csa.gds doc/csa_layout_$$variant.png 1200 520 || exit 1; \
	done

# Crossings outside CI: make crossings VARIANT=base|ln STATE="what the design is"
CROSSINGS := ss_cold_low_rc,ff_hot_low_supply,ff_hot_high_rc,ss_cold_high_supply_low_rc
crossings: setup
	@test -n "$(STATE)" || { echo "set STATE"; exit 1; }
	$(PYTHON) tools/record.py --config crossings/andivo_crossings.toml \
		--bench loop_csa loop_pz loop_sk pulse linearity wakeup supply psrr --corners $(CROSSINGS) -j 4 --variant $(VARIANT) \
		--title "Crossings outside CI, $(VARIANT) variant" --state "$(STATE)" --command "make crossings VARIANT=$(VARIANT) STATE=" \
		--out doc/records/crossings$(RECORD_SUFFIX).txt

# Long sweeps on the model, recorded in doc/records
MODEL_RUN := build/sweeps/model/spec/model/tt
sweeps: sweep-linearity sweep-noise sweep-temperature

$(MODEL_RUN)/model_params.spice: model extract
	signoff sim signoff/andivo.toml model --corner tt --out build/sweeps/model

sweep-linearity: $(MODEL_RUN)/model_params.spice
	-signoff sim signoff/andivo.toml linearity --corner tt --out build/sweeps/linearity
	$(PYTHON) tools/sweep.py linearity --model-run $(MODEL_RUN) \
		--transistor-run build/sweeps/linearity/spec/linearity/tt --out doc/records/model_linearity.txt

sweep-noise: setup $(MODEL_RUN)/model_params.spice
	$(PYTHON) tools/sweep.py noise --model-run $(MODEL_RUN) --out doc/records/model_noise.txt

sweep-temperature: setup model extract
	$(PYTHON) tools/sweep.py temperature --config sweeps/andivo_sweeps.toml -j 8 \
		--out doc/records/model_temperature_supply.txt

# Run every configuration in every variant, each into its own log, all at once: the drawn
# block's DRC and LVS run on one thread while the channel's benches fill the rest. Each log is
# printed whole once its run ends.
signoff:
	@mkdir -p build/logs
	@jobs=""; \
	for config in $(CONFIGS); do \
		for variant in $(VARIANTS); do \
			log=build/logs/$$(basename $$config .toml)-$$variant.log; \
			echo "signoff run $$config -D variant=$$variant, into $$log"; \
			signoff run $$config -D variant=$$variant > $$log 2>&1 & jobs="$$jobs $$!:$$log"; \
		done; \
	done; \
	status=0; \
	for job in $$jobs; do \
		log=$${job#*:}; \
		wait $${job%%:*} || status=1; \
		echo "== $$log"; \
		cat $$log; \
	done; \
	exit $$status

# Datasheet plots in doc/, from fresh runs at the CI corners and the model's records
# signoff sim exits 1 on a missed row (the ENC), so its exit is ignored; a missing waveform stops the script.
plots: setup extract
	-signoff sim signoff/andivo.toml pulse --corner tt,ss_cold,ff_hot --samples 0 -j 3
	-signoff sim signoff/andivo.toml noise --corner tt
	-signoff sim signoff/andivo.toml wakeup --corner tt
	$(PYTHON) tools/plots.py

check: test model extract signoff

clean:
	rm -rf build spec .pytest_cache
