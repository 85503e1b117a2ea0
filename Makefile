# Ubet: `make` builds the device page and the tt library, `make test` runs the tests.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)

all: device library

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install -q --upgrade pip
	$(BIN)/python -m pip install -q -e .
	touch $@

device: $(VENV)/installed
	$(BIN)/python -m ubet device --workers $(WORKERS)

page: $(VENV)/installed
	$(BIN)/python -m ubet device --workers $(WORKERS) --page doc/device_page.md

library: $(VENV)/installed
	$(BIN)/python -m ubet library --corner tt --workers $(WORKERS)

report: $(VENV)/installed
	$(BIN)/python -m ubet library --corner tt --workers $(WORKERS) --docs doc

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

clean:
	rm -rf build

.PHONY: all device page library report test clean
