PYTHON ?= python3
CONFIG = signoff/modulophase.toml

.PHONY: setup loop test unit signoff plots

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

loop: setup
	signoff sim $(CONFIG) loop --corner tt

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

plots: setup
	$(PYTHON) doc/plots.py
