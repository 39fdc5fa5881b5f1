# tutquad: make targets. `make product` runs the whole-circuit product bench at typical;
# `make test` runs what CI runs (pytest, then signoff on every configuration in signoff/).
SHELL := /bin/bash
PY ?= python3
export PDK := ihp-sg13g2

.PHONY: venv tables blocks test pytest signoff product units walks layout clean
VENV := .venv
PYV := $(VENV)/bin/python

venv: $(VENV)/.done     ## Python environment for the measurements and tests
$(VENV)/.done:
	python3 -m venv $(VENV)
	$(PYV) -m pip install -q --upgrade pip
	$(PYV) -m pip install -q numpy scipy matplotlib pytest gdstk
	touch $@

tables:            ## gm/ID and fT tables under build/tables/
	$(PY) sizing/tables.py build/tables

BLOCKS := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
blocks:            ## every block bench at tt, outside signoff (logs under build/blocks/)
	for b in $(BLOCKS); do sim/run_ngspice.sh benches/blocks/$$b.sp build/blocks/$$b && grep -E '^[a-z_0-9]+ += ' build/blocks/$$b/run.log | sed "s/^/$$b: /"; done

units:             ## type out the generated unit arrays again
	$(PY) ip/gen_units.py

walks:             ## type out the DC benches' input walks again
	$(PY) benches/gen_walks.py

pytest: venv
	$(PYV) -m pytest -q tests

signoff: venv
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

test: pytest signoff

product: venv      ## the whole circuit at typical: product bench, then its table
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; signoff sim signoff/tutquad.toml product --corner tt
	cat build/signoff/tutquad.sim.product/spec/table.md

clean:
	rm -rf build

PDK_ROOT ?= /opt/pdk
layout: venv       ## the drawn blocks: build/gds/tq_xgm.gds, build/gds/tq_core.gds, and their wire figures
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/rsil_unit.gds -r layout/rsil_unit.py
	$(PYV) layout/draw.py --out build/gds
