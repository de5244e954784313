# blapipe
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/blapipe.toml
SIM := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim $(CONFIG)
LONG := PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml

.PHONY: setup tables test pytest signoff quick cost convert power alternate static residue subadc bootsw comparator_cm loop_loads flash clkgen clean

setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

tables: setup
	$(PY) tables/sweep.py
	$(PY) tables/plot.py

pytest: setup
	$(PY) -m pytest -v tests

signoff: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run $(CONFIG)

test: pytest signoff

quick: setup
	$(LONG) quick --corner tt --samples 0
	@grep "^level" build/signoff/longruns.sim.quick/spec/quick/tt/command.log

cost: setup
	$(LONG) cost --corner tt --samples 0
	@grep "^devices" build/signoff/longruns.sim.cost/spec/cost/tt/command.log

convert: setup
	$(SIM) convert --corner tt --samples 0

power: setup
	$(SIM) power --corner tt --samples 0

alternate: setup
	$(SIM) alternate --corner tt --samples 0

static: setup
	$(LONG) static --samples 0

residue: setup
	$(SIM) residue --corner slow --samples 0

subadc: setup
	$(SIM) subadc --samples 0

flash: setup
	$(LONG) flash --samples 0

clkgen: setup
	$(LONG) clkgen --samples 0

bootsw: setup
	$(LONG) bootsw --samples 0

comparator_cm: setup
	$(LONG) comparator_cm --samples 0

loop_loads: setup
	$(LONG) loop_loads --corner tt --samples 0

clean:
	rm -rf build
