VENV ?= $(CURDIR)/.venv
PYTHON ?= $(VENV)/bin/python
CLINDB = PYTHONPATH=$(CURDIR)/src $(PYTHON) -m
SPEC ?= specs/vga_fine.toml
export PYTHON

.PHONY: all setup size netlist layout check signoff test bench clean

all: size netlist layout check

setup: $(VENV)/.ready

$(VENV)/.ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet numpy scipy klayout pytest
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
