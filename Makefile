VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
CLINDB = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m
SPEC ?= specs/vga_fine.toml

# The searched split, and so the committed netlist, follow scipy's random
# stream, so the versions are pinned.
PACKAGES = numpy==2.4.6 scipy==1.17.1 klayout==0.30.12 pytest==9.2.0
export PYTHON

.PHONY: all setup size lut netlist layout extract check switches signoff test bench clean

all: size netlist layout extract check switches

setup: $(VENV)/.ready

# The flow targets set up a missing venv first, unless the caller brings its
# own interpreter in PYTHON (as CI does for the copies that signoff builds).
# A venv that exists is taken as it is, because a copied tree has new times.
READY = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(if $(wildcard $(VENV)/.ready),,$(VENV)/.ready))
size lut netlist layout extract check switches test bench: | $(READY)

# The OTA netlist and the tests need the lookup tables, which are built once
# and kept, because a sweep takes a minute or two.
LUT = build/lut/index.json
LUT_READY = $(if $(wildcard $(LUT)),,$(LUT))
netlist test bench: | $(LUT_READY)

# The OTA is drawn from the netlist that the build wrote, so that a patch of
# its sizing reaches the layout.
OTA_NETLIST = build/netlist/vga_ota.spice
OTA_READY = $(if $(wildcard $(OTA_NETLIST)),,$(OTA_NETLIST))
layout: | $(OTA_READY)

# The switch and inverter cells are drawn from the netlists that the stage
# build writes beside the netlist of vga_fine.
STAGE_NETLIST = build/netlist/vga_fine.spice
STAGE_READY = $(if $(wildcard $(STAGE_NETLIST)),,$(STAGE_NETLIST))
layout: | $(STAGE_READY)
CELLS = $(shell awk '$$1 ~ /^x/ && $$NF ~ /^vga_(sw|inv)_/ {print $$NF}' $(STAGE_NETLIST) 2>/dev/null | sort -u)

$(VENV)/.ready: pyproject.toml Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

size:
	$(CLINDB) clindb size --spec $(SPEC)

lut:
	$(CLINDB) clindb.lut build

$(LUT): | $(READY)
	$(CLINDB) clindb.lut build

$(OTA_NETLIST): | $(READY) $(LUT_READY)
	$(CLINDB) clindb ota --spec $(SPEC)

$(STAGE_NETLIST): | $(READY) $(LUT_READY)
	$(CLINDB) clindb stage --spec $(SPEC) --summing $(SUMMING)

# The settle and noise decks take the summing-node wiring of the extracted
# array and OTA once `extract` has written its view, and the sizing's model
# before that.
SUMMING = build/netlist/summing.json

netlist:
	$(CLINDB) clindb netlist --spec $(SPEC)
	$(CLINDB) clindb ota --spec $(SPEC)
	$(CLINDB) clindb stage --spec $(SPEC) --summing $(SUMMING)

# The drawn switch cells are held to their budgets once `extract` has run.
switches:
	$(CLINDB) clindb switches --spec $(SPEC) --extracted build/extracted

layout:
	$(CLINDB) clindb layout --spec $(SPEC)
	$(CLINDB) clindb ota-layout --netlist $(OTA_NETLIST)
	$(CLINDB) clindb cell-layouts --netlist $(STAGE_NETLIST)

# Every drawn cell is extracted, the switch cells for their own check in
# `switches`.
extract:
	signoff extract signoff/vga_fine.toml
	$(CLINDB) clindb summing --extracted build/extracted --out $(SUMMING)
	$(CLINDB) clindb stage --spec $(SPEC) --summing $(SUMMING)

check:
	$(CLINDB) clindb.ringcheck build/gds/vga_caps.gds --cell vga_caps --array
	$(CLINDB) clindb.ringcheck build/gds/vga_ota.gds --cell vga_ota
	@test -n "$(CELLS)" || { echo "check: no switch or inverter cell in $(STAGE_NETLIST)"; exit 1; }
	@for cell in $(CELLS); do $(CLINDB) clindb.ringcheck build/gds/$$cell.gds --cell $$cell || exit 1; done
	$(CLINDB) clindb.ringcheck build/gds/vga_cmfb.gds --cell vga_cmfb --array

signoff: netlist layout extract
	signoff run signoff/vga_fine.toml

test:
	$(CLINDB) pytest -q

bench:
	$(CLINDB) bench.bench_size
	$(CLINDB) bench.bench_layout
	$(CLINDB) bench.bench_ota
	$(CLINDB) bench.bench_lut
	$(CLINDB) bench.bench_codes
	$(CLINDB) bench.bench_hold

clean:
	rm -rf build
