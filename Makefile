# Andivo build and check targets

PYTHON ?= python3
CONFIG ?= signoff/andivo.toml
BENCH ?= pulse
CORNER ?= tt
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables cases bench test signoff check clean

all: check

tables:
	$(PYTHON) tools/gmid.py --corner tt --temp 27 --out tables

cases:
	PYTHONPATH=. $(PYTHON) tests/cases/make_cases.py

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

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
