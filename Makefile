VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
CLINDB = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m
SPEC ?= specs/vga_fine.toml

# The searched split, and so the committed netlist, follow scipy's random
# stream, so the versions are pinned.
PACKAGES = numpy==2.4.6 scipy==1.17.1 klayout==0.30.12 pytest==9.2.0
export PYTHON

.PHONY: all setup size netlist layout check signoff test bench clean

all: size netlist layout check

setup: $(VENV)/.ready

# The flow targets set up a missing venv first, unless the caller brings its
# own interpreter in PYTHON (as CI does for the copies that signoff builds).
# A venv that exists is taken as it is, because a copied tree has new times.
READY = $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(if $(wildcard $(VENV)/.ready),,$(VENV)/.ready))
size netlist layout check test bench: | $(READY)

$(VENV)/.ready: pyproject.toml Makefile
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet $(PACKAGES)
	touch $@

size:
	$(CLINDB) clindb size --spec $(SPEC)

netlist:
	$(CLINDB) clindb netlist --spec $(SPEC)

layout:
	$(CLINDB) clindb layout --spec $(SPEC)

check:
	$(CLINDB) clindb.ringcheck build/gds/vga_caps.gds --cell vga_caps

signoff: netlist layout
	signoff run signoff/vga_fine.toml

test:
	$(CLINDB) pytest -q

bench:
	$(CLINDB) bench.bench_size
	$(CLINDB) bench.bench_layout

clean:
	rm -rf build
