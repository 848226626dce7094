PYTHON := .venv/bin/python
CONFIG := signoff/pll.toml
RUNS := build/runs

.PHONY: all setup pytest signoff test logic plots crossings clean

all: test

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest: setup
	$(PYTHON) -m pytest -q tests benches/logic

signoff: setup
	signoff run $(CONFIG)

test: pytest signoff

# controller logic bench: cocotb scenarios around the chip model and the Icarus reset test
logic: setup
	$(PYTHON) -m benches.logic.run --dir $(RUNS)/logic

# lock transient at tt from the last signoff run
plots: setup
	$(PYTHON) -m bolster_ring.plots build/signoff/pll/spec doc/plots

# each block's shortest bench at the crossed corners, outside CI
crossings: setup
	$(PYTHON) -m bolster_ring.crossings --dir $(RUNS)/crossings

clean:
	rm -rf build
