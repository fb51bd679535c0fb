# tsense and the SG13G2 primitive library

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff

# Parallel ngspice runs of the device and reference studies, one for each core when empty
WORKERS ?=

.PHONY: all setup characterise reference-study trim-study primitives netlist check signoff test clean

all: signoff

setup: build/setup.done

build/setup.done: pyproject.toml scripts/setup.sh
	mkdir -p build
	sh scripts/setup.sh
	touch $@

characterise: setup
	$(PYTHON) -m jerlin.characterise --out build/characterise --publish characterisation $(if $(WORKERS),--workers $(WORKERS))

reference-study: setup
	$(PYTHON) -m jerlin.study.reference --out build/reference_study $(if $(WORKERS),--workers $(WORKERS))
	$(PYTHON) -m jerlin.study.reference --out build/reference_study --point narrow $(if $(WORKERS),--workers $(WORKERS))
	$(PYTHON) -m jerlin.study.fit --out build/reference_study $(if $(WORKERS),--workers $(WORKERS))
	$(PYTHON) -m jerlin.study.report --results build/reference_study --publish study/reference

trim-study: setup
	$(PYTHON) -m jerlin.study.trim --out build/trim_study $(if $(WORKERS),--workers $(WORKERS))
	$(PYTHON) -m jerlin.study.trim --out build/trim_study --report study/trim/tables.rst

primitives: setup
	$(PYTHON) -m jerlin.build

# The sensor's netlist from its xschem schematic and the library cells it places
netlist: setup
	$(PYTHON) -m jerlin.netlist

check: primitives netlist
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/sense_array.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/pair_reference.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/pair_large.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/switched_thermometer.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/switched_binary.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/sensing_cell.gds
	$(PYTHON) -m jerlin.checks.guard_ring build/primitives/group_nmos.gds

signoff: check
	$(SIGNOFF) run signoff/primitives.toml 2>&1 | tee build/signoff_primitives.txt
	$(SIGNOFF) run signoff/tsense.toml 2>&1 | tee build/signoff_tsense.txt

test: setup
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build
