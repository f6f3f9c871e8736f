# fixgain: make typical (the typical benches and their table), make test (what CI runs)

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac ac_tail noise power powerdown enable tran
JOBS ?= $(shell nproc)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all typical corners crossings layout straps picture test unit signoff pending readme clean

all: typical

# typical corner of every bench, on the extracted macro
typical: layout
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# the three corners of every bench, while designing
corners: layout
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/corners
	@cat build/corners/spec/table.md

# the shortest benches once at the crossings of the ranges, outside CI
crossings: layout
	set -e; corners=$$($(PYTHON) scripts/crossings_config.py); \
	signoff validate build/crossings/fixgain_crossings.toml; \
	status=0; \
	signoff sim build/crossings/fixgain_crossings.toml ac powerdown enable --corner $$corners -j $(JOBS) --out build/crossings/run || status=$$?; \
	cat build/crossings/run/spec/table.md; \
	$(PYTHON) scripts/crossings_table.py build/crossings/fixgain_crossings.toml build/crossings/run/spec/values.csv > build/crossings/table.rst; \
	exit $$status

# the drawn macro and its strap record
layout:
	@mkdir -p build/gds
	klayout -zz -r layout/fixgain.py -rd gds=build/gds/fixgain.gds -rd record=build/gds/fixgain_straps.json

# load wiring against twice the emitter wiring, every stage and side
straps:
	$(PYTHON) layout/straps.py build/gds/fixgain_straps.json

picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/fixgain.gds doc/layout.png

test: unit signoff pending

unit: layout
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: layout
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# results table of the last whole run into README.md
readme:
	$(PYTHON) scripts/results_table.py build/signoff/fixgain signoff/fixgain.toml README.md

clean:
	rm -rf build
