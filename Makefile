# Andivo build and check targets

PYTHON ?= python3
CONFIG ?= signoff/andivo.toml
BENCH ?= pulse
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables cases bench test signoff check clean enc-record crossings

all: check

tables:
	$(PYTHON) tools/gmid.py --corner tt --temp 27 --out tables

cases:
	PYTHONPATH=. $(PYTHON) tests/cases/make_cases.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# ENC attempt record: make enc-record ATTEMPT=N STATE="what changed"
enc-record:
	@test -n "$(ATTEMPT)" -a -n "$(STATE)" || { echo "set ATTEMPT and STATE"; exit 1; }
	$(PYTHON) tools/record.py --bench noise --corners tt,ss_cold,ff_hot \
		--title "ENC attempt $(ATTEMPT)" --state "$(STATE)" \
		--command "make enc-record ATTEMPT=$(ATTEMPT) STATE=" \
		--out doc/records/enc_attempt_$(ATTEMPT).txt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build spec .pytest_cache
