PYTHON := .venv/bin/python
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/pll.toml
RUNS := build/runs

.PHONY: all setup pytest signoff test layout layout-plot logic flow plots datasheet curves chip-cases crossings loop-full clean

all: test

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest: setup
	$(PYTHON) -m pytest -q tests benches/logic

# both configurations run even when the first fails
signoff: setup layout
	signoff run signoff/ring.toml; status=$$?; signoff run $(CONFIG) && exit $$status

# drawn ring: Magic writes build/layout/pll_vco.mag, its device cells and a GDS
layout: build/layout/pll_vco.fingers.spice

build/layout/pll_vco.mag: layout/pll_vco.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/pll_vco.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep -q '^pll_vco:' build/layout.log || (tail -20 build/layout.log; exit 1)

# Magic's extraction with its parallel fingers merged, which both configurations simulate
build/layout/pll_vco.fingers.spice: build/layout/pll_vco.mag bolster_ring/fingers.py | setup
	signoff extract signoff/ring.toml pll_vco -D fingers=
	$(PYTHON) -m bolster_ring.fingers build/extracted/pll_vco.spice $@

# picture of the drawn ring, by KLayout's Python module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/pll_vco.gds doc/plots/pll_vco_layout.png

test: pytest signoff

# controller logic bench: cocotb scenarios around the chip model and the Icarus reset test
logic: setup
	$(PYTHON) -m benches.logic.run --dir $(RUNS)/logic

# controller through OpenROAD-flow-scripts on sky130hd, into build/flow
flow:
	PDK_ROOT=$(PDK_ROOT) flow/run.sh

# tuning curves, lock transient and phase noise from the last signoff run, and the datasheet's
# table from its reports; RUN names that run, for example RUN="CI run on 8499448"
plots: setup
	$(if $(RUN),,$(error RUN must name the sign-off run))
	$(PYTHON) -m bolster_ring.plots build/signoff/pll/spec doc/plots --run "$(RUN)"

datasheet: setup
	$(if $(RUN),,$(error RUN must name the sign-off run))
	$(PYTHON) -m bolster_ring.datasheet build/signoff/pll/report.json build/signoff/ring/report.json --run "$(RUN)"

# full 50 mV tuning curves at tt and their plot
curves: setup
	$(PYTHON) -m bolster_ring.bench_vco --local tt --curves $(RUNS)/curves
	cp $(RUNS)/curves/tuning_tt.png doc/plots/

# the model's parameters at each corner, measured on the blocks with the drawn ring, for the logic bench
chip-cases: setup layout
	for corner in tt ss_hot ff_cold; do \
	  $(PYTHON) -m bolster_ring.bench_model --local $$corner --extracted --dir $(RUNS)/model_$$corner \
	    --write-parameters tests/cases/chip_$$corner.json || exit 1; \
	done

# outside CI: each block's shortest bench and the oscillator at the crossed corners on the drawn ring,
# and the transistor loop at N = 12 at ff_cold
crossings: setup layout
	$(PYTHON) -m bolster_ring.crossings --dir $(RUNS)/crossings
	for corner in ss_cold ff_hot_low_supply ss_hot_low_passives ff_cold_high_passives; do \
	  $(PYTHON) -m bolster_ring.bench_vco --local $$corner --extracted --dir $(RUNS)/crossings/vco_$$corner || exit 1; \
	done
	$(PYTHON) -m bolster_ring.bench_loop --local ff_cold --n 12 --dir $(RUNS)/crossings/loop_n12_ff_cold

# outside CI: the whole transistor loop from the preset and release at tt, 110 reference cycles
loop-full: setup layout
	$(PYTHON) -m bolster_ring.bench_loop --full --local tt --extracted --dir $(RUNS)/loop_full_tt

clean:
	rm -rf build
