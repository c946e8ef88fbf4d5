PYTHON ?= python3
CONFIG = signoff/modulophase.toml
CORNER ?= tt

.PHONY: setup loop test unit signoff plots line-sweep crossings settle cycles memory pump-table

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

loop: setup
	signoff sim $(CONFIG) loop --corner tt

unit: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

# every band at three vc points, the lock point, its gain and the launch tests, decks side by side
line-sweep: setup
	LINE_SWEEP=1 LINE_WORKERS=12 signoff sim $(CONFIG) line --corner tt --samples 0

plots: setup
	$(PYTHON) doc/plots.py

# each block's shortest bench at the crossings of the ranges, outside CI; results in build/crossings/results.txt
crossings: setup
	$(PYTHON) benches/crossings.py $(BENCHES)

# the settling run with the line and lap counter behavioural, at one corner
settle: setup
	signoff sim $(CONFIG) settle --corner $(CORNER)

# the pump's whole charge table, 3 ns early to 4 ns late, at one corner; CI's run takes the errors near the zero
pump-table: setup
	PUMP_TABLE=whole signoff sim $(CONFIG) pump --corner $(CORNER)

# ten periods of the whole transistor deck from lock with two steps, at one corner
cycles: setup
	signoff sim $(CONFIG) cycles --corner $(CORNER)

# the line's memory of the prior error on launches one period apart, at one CORNER's lock, outside CI
memory: setup
	signoff sim signoff/memory.toml memory --corner $(CORNER)
