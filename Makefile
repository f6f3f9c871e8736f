# fixgain: make typical (the typical benches and their table), make test (what CI runs)

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac ac_tail noise power powerdown enable tran
JOBS ?= $(shell nproc)

.PHONY: all typical corners test unit signoff pending readme clean

all: typical

# typical corner of every bench, on the schematic
typical:
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# the three corners of every bench, while designing
corners:
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/corners
	@cat build/corners/spec/table.md

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff:
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# results table of the last whole run into README.md
readme:
	$(PYTHON) scripts/results_table.py build/signoff/fixgain README.md

clean:
	rm -rf build
