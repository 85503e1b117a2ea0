# Ubet: `make` builds the device page and the libraries of the tt, ss and ff corners, runs our checks and signoff on
# what it built, and writes the datasheets; `make test` runs the tests.
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
WORKERS ?= $(shell nproc)
UBET := $(BIN)/python -m ubet

CORNERS := tt ss ff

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

# the step and disable convention studies of every corner, the one disable convention chosen from them, then each
# corner's library and each bus mapped with it, its SDF and its OpenSTA mode files; a corner left out of the release
# has no library, so its buses are not asked for
library: $(VENV)/installed
	for corner in $(CORNERS); do \
	  $(UBET) study --corner $$corner --workers $(WORKERS) || exit 1; \
	done
	$(UBET) convention --workers $(WORKERS)
	for corner in $(CORNERS); do \
	  $(UBET) library --corner $$corner --workers $(WORKERS) || exit 1; \
	  if test -f build/lib/$$corner/ubet_$$corner.lib; then \
	    $(UBET) sdf --corner $$corner && $(UBET) sta-modes --corner $$corner || exit 1; \
	  fi; \
	done

# the n-stack study alone, on the library of the last build (the library build runs it as its last stage)
n-stack: $(VENV)/installed
	$(UBET) library --corner tt --n-stack-only --workers $(WORKERS)

# our checks on the library just written: Z capacitance, disable and power on fresh runs, then mapping, the
# Verilog models, the OpenSTA view, the SDF of each bus read back by OpenSTA, the Icarus playback of the bus, and the
# timed paths of each bus, OpenSTA on the OpenSTA view against ngspice runs of the whole bus
check: $(VENV)/installed
	for corner in $(CORNERS); do \
	  $(UBET) check z-capacitance --corner $$corner --workers $(WORKERS) && \
	  $(UBET) check disable --corner $$corner --workers $(WORKERS) && \
	  $(UBET) check power --corner $$corner --workers $(WORKERS) && \
	  $(UBET) check mapping --corner $$corner && \
	  $(UBET) check verilog --corner $$corner && \
	  $(UBET) check sta-view --corner $$corner && \
	  $(UBET) check sdf --corner $$corner && \
	  $(UBET) check icarus --corner $$corner && \
	  $(UBET) check paths --corner $$corner --workers $(WORKERS) || exit 1; \
	done

# signoff on every configuration; only SIGNOFF PASS, or OPEN with every miss on signoff/pending, lets make go on
signoff: $(VENV)/installed
	@mkdir -p build
	@status=0; for name in devices tristate corners; do \
	  signoff run signoff/$$name.toml > build/signoff-$$name.txt 2>&1; \
	  cat build/signoff-$$name.txt; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	  *) echo "make: signoff $$name ended: $$verdict" >&2; status=1 ;; esac; \
	done; exit $$status

# the datasheet of each corner, with the second view of disable time on fresh runs
datasheet: $(VENV)/installed
	for corner in $(CORNERS); do \
	  $(UBET) datasheet --corner $$corner --workers $(WORKERS) --to build/datasheet/$$corner || exit 1; \
	done

# committed views: the reports and the datasheet under doc/, and the Liberty sample and Verilog models under lib/,
# from the last build
report: $(VENV)/installed
	$(UBET) report --corner tt --docs doc --signoff build/signoff/tristate/report.json \
	  --paths build/check/paths/tt/paths.json --corners-signoff build/signoff/corners/report.json
	$(UBET) datasheet --corner tt --workers $(WORKERS) --to build/datasheet/tt --docs doc

sample:
	rm -rf lib/verilog
	mkdir -p lib/verilog
	for corner in $(CORNERS); do \
	  if [ -f build/lib/$$corner/ubet_$${corner}_sample.lib ]; then cp build/lib/$$corner/ubet_$${corner}_sample.lib lib/; fi; \
	done
	cp build/lib/tt/verilog/*.v lib/verilog/

test: $(VENV)/installed
	$(BIN)/python -m pytest -q

clean:
	rm -rf build

.PHONY: all device page library n-stack check signoff datasheet report sample test clean
