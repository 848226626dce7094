PYTHON := .venv/bin/python
CONFIG := signoff/pll.toml

.PHONY: all setup pytest signoff test plots clean

all: test

setup: .venv/ready

.venv/ready: requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: pytest signoff

# tuning curves and lock transient at tt, from the last signoff run
plots: setup
	$(PYTHON) -m bolster_ring.plots build/signoff/pll/spec doc/plots

clean:
	rm -rf build
