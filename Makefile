# tutquad: make targets. `make product` runs the whole-circuit product bench at typical;
# `make test` runs what CI runs (pytest, the drawn blocks and their own rule check, then signoff on
# every configuration in signoff/).
SHELL := /bin/bash
PY ?= python3
export PDK := ihp-sg13g2

.PHONY: venv tables blocks test pytest signoff product units walks mismatch window window-table layout rules crossings curves datasheet clean model model-maps psr-tran powerup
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

signoff: venv layout model
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; signoff run $$c || exit 1; done

test: pytest rules signoff

MISMATCH_CORNERS := slow_cold fast_hot
mismatch: venv layout ## offset and feedthrough, 30 samples at slow_cold and fast_hot (outside CI)
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; for c in $(MISMATCH_CORNERS); do for b in offset feedthrough; do \
	  signoff sim signoff/tutquad.toml $$b --corner $$c --samples 30 > build/mismatch_$${b}_$$c.log 2>&1 || exit 1; \
	  cp build/signoff/tutquad.sim.$$b/spec/values.csv build/mismatch_$${b}_$$c.csv; tail -n 3 build/mismatch_$${b}_$$c.log; done; done

product: venv layout ## the whole circuit at typical: product bench, then its table
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; signoff sim signoff/tutquad.toml product --corner tt
	cat build/signoff/tutquad.sim.product/spec/table.md

# window: each input's common-mode window at every corner and at -40 C with 3.6 V (sim/window.toml,
# outside signoff/ and CI); three corners side by side, then the fourth; writes doc/window.md
WINDOW_RUNS := tt:tt slow_cold:slow_cold fast_hot:fast_hot cold_high:slow_cold@vdd=3.6
window: venv       ## input common-mode windows -> doc/window.md (about 15 min on 3 cores)
	mkdir -p build/window
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; \
	run() { part=$${1%%:*}; c=$${1#*:}; at=""; case $$c in *@*) at="--at $${c#*@}"; c=$${c%@*};; esac; \
	  signoff sim sim/window.toml window -D part=$$part --corner $$c $$at > build/window/$$part.out 2>&1 \
	  && cp build/signoff/window-$$part.sim.window/spec/window/*/post.log build/window/$$part.log; }; \
	set -- $(WINDOW_RUNS); run $$1 & p1=$$!; run $$2 & p2=$$!; run $$3 & p3=$$!; \
	ok=0; wait $$p1 || ok=1; wait $$p2 || ok=1; wait $$p3 || ok=1; run $$4 || ok=1; \
	if [ $$ok != 0 ]; then tail -n 3 build/window/*.out; exit 1; fi
	$(MAKE) window-table

window-table: venv ## doc/window.md from the post logs of the four runs under build/window/
	{ echo "# tutquad: input common-mode windows"; echo; \
	  echo "From the four runs of \`make window\`, \`signoff sim sim/window.toml window -D part=P --corner C\`"; \
	  echo "(with \`--at vdd=3.6\` for −40 °C, 3.6 V; benches/window.sp, benches/post/window.py) on commit"; \
	  echo "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches sim/window.toml || echo ' with uncommitted changes'); source: schematic (sim/window.toml simulates every block from its schematic)."; \
	  echo "Each entry: the input common mode (V) over which the product error at the four corners of the"; \
	  echo "full-scale grid (X, Y = ±0.5 V) stays within 80 mV and every npn13G2 under the DUT (read from"; \
	  echo "the deck that ran) has VCE ≤ 1.4 V and VBC ≤ +0.3 V, the other input at"; \
	  echo "1.5 V; walked from 1.2 to 1.8 V in 50 mV steps, the ends placed where the first criterion to"; \
	  echo "fail crosses its limit (linear between two steps; ≤ or ≥ marks an end at the walk's edge)."; \
	  echo "VREF 1 % low and high: 1.188 and 1.212 V. Narrowest: the common part of the three."; } > build/window/header.md
	$(PYV) benches/post/window.py table build/window/header.md "tt (27 °C, 3.3 V)=build/window/tt.log" \
	  "slow_cold (−40 °C, 3.3 V)=build/window/slow_cold.log" "fast_hot (105 °C, 3.6 V)=build/window/fast_hot.log" \
	  "−40 °C, 3.6 V (slow_cold)=build/window/cold_high.log" > doc/window.md
	cat doc/window.md

# curves: the benches whose figures the datasheet plots but which CI runs without a raw file, at
# each corner, outside CI; each run folder is copied with the commit it ran on
CURVE_BENCHES := ybw psr
CURVE_CORNERS := tt slow_cold fast_hot
curves: venv layout ## ybw and psr raw files at the three corners -> build/curves/BENCH/CORNER/
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; rev="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches || echo '+')"; \
	for b in $(CURVE_BENCHES); do for c in $(CURVE_CORNERS); do \
	  signoff sim signoff/tutquad.toml $$b --corner $$c -j 1 > build/curves_$${b}_$$c.log 2>&1 || { tail -n 3 build/curves_$${b}_$$c.log; exit 1; }; \
	  rm -rf build/curves/$$b/$$c; mkdir -p build/curves/$$b; cp -r build/signoff/tutquad.sim.$$b/spec/$$b/$$c build/curves/$$b/$$c; \
	  echo "signoff sim signoff/tutquad.toml $$b --corner $$c -j 1 on commit $$rev" > build/curves/$$b/$$c/run.txt; \
	  tail -n 2 build/curves_$${b}_$$c.log; done; done

# datasheet: doc/datasheet.md and doc/img/ from the records of one whole run of `make test`
RUN ?= build/signoff
DATASHEET_FLAGS ?= --curves-from-run
datasheet: venv    ## doc/datasheet.md from RUN (default build/signoff), build/curves and build/model
	$(PYV) doc/mkdatasheet.py $(RUN) --curves build/curves --model build/model $(DATASHEET_FLAGS)

# powerup: the 1 us ramp of the start-up bench at -40 C with 3.6 V -> doc/img/powerup.png
POWERUP_RUN := build/signoff/tutquad.sim.startup/spec/startup/slow_cold_vdd_3.6
powerup: venv layout ## start-up bench at slow_cold, 3.6 V, then its 1 us ramp plotted
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; rev="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- ip benches || echo '+')"; \
	signoff sim signoff/tutquad.toml startup --corner slow_cold --at vdd=3.6 > build/powerup.log 2>&1 || { tail -n 3 build/powerup.log; exit 1; }; \
	$(PYV) doc/plot_powerup.py $(POWERUP_RUN) doc/img/powerup.png \
	  --title "start-up bench, 1 us ramp, slow_cold at 3.6 V (-40 C), commit $$rev; extracted tq_xgm, tq_core, schematic rest"

clean:
	rm -rf build

model: build/model/tutquad.osdi ## the Verilog-A model, compiled by OpenVAF
build/model/tutquad.osdi: model/tutquad.va
	mkdir -p build/model
	openvaf model/tutquad.va -o $@

# model-maps: what the model alone gives at each corner (outside CI): the blocks fitted at the
# corner as the model bench does, then the 41 by 41 error map, THD and X feedthrough from the model
MODEL_CORNERS := tt slow_cold fast_hot
model-maps: venv layout model ## model error maps, THD and feedthrough -> build/model/, doc/img/model_*.png
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; for c in $(MODEL_CORNERS); do \
	  signoff sim signoff/tutquad.toml model --corner $$c -j 1 > build/model/fit_$$c.log 2>&1 || { tail -n 5 build/model/fit_$$c.log; exit 1; }; \
	  cp build/signoff/tutquad.sim.model/spec/model/$$c/model_card.spice build/model/card_$$c.spice; \
	  cp build/signoff/tutquad.sim.model/spec/model/$$c/command.log build/model/bench_$$c.log; done
	$(PYV) model/maps.py --cards build/model --out build/model --img doc/img $(MODEL_CORNERS)

PDK_ROOT ?= /opt/pdk
layout: venv       ## the drawn blocks: build/gds/tq_xgm.gds, build/gds/tq_core.gds, and their wire figures
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=build/gds/rsil_unit.gds -r layout/rsil_unit.py
	$(PYV) layout/draw.py --out build/gds

rules: venv layout ## the own rule script (LU.b, wide-metal spacing, vias inside their metals) on the drawn blocks' GDS
	$(PYV) layout/rules.py build/gds/tq_xgm.gds build/gds/tq_core.gds

crossings: venv    ## each block's shortest bench at the crossings, outside CI (build/crossings/)
	$(PYV) sim/crossings.py --out build/crossings

# psr-tran: supply rejection at X = Y = +0.5 V by .ac and by transient in one run, and one npn13G2
# unit's self-heating in .ac against its DC slope (sim/psr_tran.toml, outside CI)
psr-tran: venv layout ## psr_tran and npn_selft_ac at fast_hot -> build/psr_tran/
	export PATH="$$PWD/$(VENV)/bin:$$PATH"; for b in psr_tran npn_selft_ac; do \
	  signoff sim sim/psr_tran.toml $$b --corner fast_hot -j 1 --out build/psr_tran/$$b > build/psr_tran_$$b.log 2>&1 || { tail -n 3 build/psr_tran_$$b.log; exit 1; }; \
	  head -n 1 build/psr_tran_$$b.log; done
