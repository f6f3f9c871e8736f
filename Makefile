# fixgain: make typical (the typical benches and their table), make test (what CI runs)

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac ac_tail noise power powerdown powerdown_en enable tran stability kick step model model_hd3
JOBS ?= $(shell nproc)
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all typical corners crossings layout lef wiring model straps feeds picture records sources test unit signoff pending readme datasheet clean

all: typical

# typical corner of every bench, on the extracted macro
typical: layout model
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# the three corners of every bench, while designing
corners: layout model
	signoff sim signoff/fixgain.toml $(BENCHES) --corner tt,ss_cold,ff_hot -j $(JOBS) --out build/corners
	@cat build/corners/spec/table.md

# the shortest benches once at the crossings of the ranges, outside CI
crossings: layout
	set -e; corners=$$($(PYTHON) scripts/crossings_config.py); \
	signoff validate build/crossings/fixgain_crossings.toml; \
	status=0; \
	signoff sim build/crossings/fixgain_crossings.toml ac stability powerdown powerdown_en enable --corner $$corners -j $(JOBS) --out build/crossings/run || status=$$?; \
	cat build/crossings/run/spec/table.md; \
	$(PYTHON) scripts/crossings_table.py build/crossings/fixgain_crossings.toml build/crossings/run/spec/values.csv > build/crossings/table.rst; \
	exit $$status

# Long records, outside CI: the step and frequency response of the extracted
# macro, and the model's gain against temperature and tail current and its HD3
# against amplitude. The model's temperature plot takes its transistor points
# from the last whole sign-off run (make signoff).
records: layout model
	set -e; arguments=$$($(PYTHON) scripts/records_config.py); \
	signoff validate build/records/fixgain_records.toml; \
	status=0; \
	signoff sim build/records/fixgain_records.toml $$arguments -j 3 --out build/records/run || status=$$?; \
	cat build/records/run/spec/table.md; \
	$(PYTHON) scripts/plot_records.py build/records/fixgain_records.toml build/records/run doc || status=$$?; \
	$(PYTHON) scripts/plot_model_records.py build/records/run build/signoff/fixgain/spec/values.csv doc || status=$$?; \
	exit $$status

# The macro against its source, outside CI: series R and L a side and an
# npn13G2 emitter follower, with a step, the loop resistance and two kicks
# at the three corners, into doc/records/sources.csv and doc/sources.rst.
sources: layout model
	set -e; arguments=$$($(PYTHON) scripts/sources_config.py); \
	signoff validate build/sources/fixgain_sources.toml; \
	version=$$(signoff --version); \
	status=0; \
	signoff sim build/sources/fixgain_sources.toml $$arguments -j 3 --out build/sources/run || status=$$?; \
	cat build/sources/run/spec/table.md; \
	$(PYTHON) scripts/sources_table.py build/sources/fixgain_sources.toml build/sources/run "$$version" doc || status=$$?; \
	exit $$status

# the drawn macro, its strap record and its inner nets, then the filled macro
# The kit's PCell library writes its preprocessed modules into TMPDIR under
# fixed names, so two builds at once (the planted faults) each get their own.
layout:
	@mkdir -p build/gds
	@scratch=$$(mktemp -d); \
	echo "klayout -zz -r layout/fixgain.py -rd gds=build/gds/fixgain_drawn.gds -rd record=build/gds/fixgain_straps.json -rd nets=build/gds/fixgain_nets.json"; \
	TMPDIR=$$scratch klayout -zz -r layout/fixgain.py -rd gds=build/gds/fixgain_drawn.gds -rd record=build/gds/fixgain_straps.json -rd nets=build/gds/fixgain_nets.json; \
	status=$$?; rm -rf $$scratch; exit $$status
	klayout -zz -r layout/fill.py -rd drawn=build/gds/fixgain_drawn.gds -rd nets=build/gds/fixgain_nets.json -rd gds=build/gds/fixgain.gds

# inner nets' wiring capacitance in the RC extraction, without and with the
# fill, and with the metal fill extracted as floating metal; the bandwidth at
# ss and 85 C of the drawn macro and of the fill as metal
wiring: layout
	$(PYTHON) scripts/wiring_configs.py
	signoff extract build/wiring/fixgain_drawn.toml fixgain
	cp build/extracted/fixgain.spice build/wiring/drawn.spice
	signoff extract build/wiring/fixgain_fill_metal.toml fixgain
	cp build/extracted/fixgain.spice build/wiring/fill_metal.spice
	signoff extract signoff/fixgain_layout.toml fixgain
	cp build/extracted/fixgain.spice build/wiring/filled.spice
	$(PYTHON) scripts/net_capacitance.py drawn build/wiring/drawn.spice filled build/wiring/filled.spice \
	  "fill as metal" build/wiring/fill_metal.spice | tee build/wiring/table.md
	for config in fixgain_drawn fixgain_fill_metal; do \
	  signoff sim build/wiring/$$config.toml ac --corner ss_cold --at temp=85 --out build/wiring/$$config.ac || exit 1; \
	done

# the LEF abstract of the drawn macro, committed; tests/test_lef.py fails if it is stale
lef: layout
	$(PYTHON_EXE) scripts/write_lef.py build/gds/fixgain.gds lef/fixgain.lef

# the Verilog-A model, for ngspice through OSDI
model: build/model/fixgain.osdi

build/model/fixgain.osdi: model/fixgain.va
	@mkdir -p build/model
	openvaf model/fixgain.va -o $@

# load wiring against twice the emitter wiring, every stage and side
straps:
	$(PYTHON) layout/straps.py build/gds/fixgain_straps.json

# neutralisation and damping capacitors against their nets, in the last
# sign-off's RC extraction; a damping miss may stand in signoff/pending
feeds:
	$(PYTHON) scripts/feed_resistance.py build/signoff/fixgain_layout/netlists/fixgain.spice --pending signoff/pending

picture: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/fixgain.gds doc/layout.png

test: unit signoff feeds pending

unit: layout model
	$(PYTHON) -m pytest -q tests

# every configuration, whole; only SIGNOFF PASS is signed off
signoff: layout model
	@set -e; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS); \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# results table of the last whole run, and the ports table of the LEF abstract, into README.md
readme:
	$(PYTHON) scripts/results_table.py --ports lef/fixgain.lef README.md
	$(PYTHON) scripts/results_table.py build/signoff/fixgain signoff/fixgain.toml README.md

# electrical characteristics of the last whole run, and the layout of the LEF abstract, into the datasheet
datasheet:
	$(PYTHON) scripts/datasheet_table.py --layout lef/fixgain.lef doc/datasheet.rst
	$(PYTHON) scripts/datasheet_table.py build/signoff/fixgain fixgain doc/datasheet.rst

clean:
	rm -rf build
