# blapipe
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIG := signoff/blapipe.toml

.PHONY: setup tables test pytest signoff convert power alternate static residue bootsw clean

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

convert: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml convert --corner tt --samples 0

power: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml power --corner tt --samples 0

alternate: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml alternate --corner tt --samples 0

static: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml static --samples 0

residue: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml residue --corner slow --samples 0

bootsw: setup
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim long/longruns.toml bootsw --samples 0

clean:
	rm -rf build
