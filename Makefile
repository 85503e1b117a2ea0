# Ubet: `make` builds the device page and the tt library, runs our checks and signoff on what it built, and
# writes the datasheet; `make test` runs the tests.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)
UBET := $(BIN)/python -m ubet

all: device library check signoff datasheet

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/python -m pip install -q --upgrade pip
	$(BIN)/python -m pip install -q -e .
	touch $@

device: $(VENV)/installed
	$(UBET) device --workers $(WORKERS)

page: $(VENV)/installed
	$(UBET) device --workers $(WORKERS) --page doc/device_page.md

library: $(VENV)/installed
	$(UBET) library --corner tt --workers $(WORKERS)
	$(UBET) sdf --corner tt

# the n-stack study alone, on the library of the last build (the library build runs it as its last stage)
n-stack: $(VENV)/installed
	$(UBET) library --corner tt --n-stack-only --workers $(WORKERS)

# our checks on the library just written: Z capacitance, disable and power on fresh runs, then mapping, the
# Verilog models, the OpenSTA view, the bus SDF read back by OpenSTA and its Icarus playback, and the timed paths of
# the bus, OpenSTA on the OpenSTA view against ngspice runs of the whole bus
check: $(VENV)/installed
	$(UBET) check z-capacitance --corner tt --workers $(WORKERS)
	$(UBET) check disable --corner tt --workers $(WORKERS)
	$(UBET) check power --corner tt --workers $(WORKERS)
	$(UBET) check mapping --corner tt
	$(UBET) check verilog --corner tt
	$(UBET) check sta-view --corner tt
	$(UBET) check sdf --corner tt
	$(UBET) check icarus --corner tt
	$(UBET) check paths --corner tt --workers $(WORKERS)

# signoff on both configurations; only SIGNOFF PASS, or OPEN with every miss on signoff/pending, lets make go on
signoff: $(VENV)/installed
	@mkdir -p build
	@status=0; for name in devices tristate; do \
	  signoff run signoff/$$name.toml > build/signoff-$$name.txt 2>&1; \
	  cat build/signoff-$$name.txt; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "make: signoff $$name ended: $$verdict" >&2; status=1 ;; esac; \
	done; exit $$status

# the datasheet, with the second view of disable time on fresh runs
datasheet: $(VENV)/installed
	$(UBET) datasheet --corner tt --workers $(WORKERS)

# committed views: the reports and the datasheet under doc/, and the Liberty sample and Verilog models under lib/,
# from the last build
report: $(VENV)/installed
	$(UBET) report --corner tt --docs doc --signoff build/signoff/tristate/report.json \
	  --paths build/check/paths/tt/paths.json
	$(UBET) datasheet --corner tt --workers $(WORKERS) --docs doc

sample:
	rm -rf lib/verilog
	mkdir -p lib/verilog
	cp build/lib/tt/ubet_tt_sample.lib lib/ubet_tt_sample.lib
	cp build/lib/tt/verilog/*.v lib/verilog/

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

clean:
	rm -rf build

.PHONY: all device page library n-stack check signoff datasheet report sample test clean
