# Ubet: `make` builds the device page and its PDF at all five corners, `make test` runs the tests.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)

all: device

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install -q --upgrade pip
	$(BIN)/python -m pip install -q -e .
	touch $@

device: $(VENV)/installed
	$(BIN)/python -m ubet device --workers $(WORKERS)

page: $(VENV)/installed
	$(BIN)/python -m ubet device --workers $(WORKERS) --page doc/device_page.md

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

clean:
	rm -rf build

.PHONY: all device page test clean
