# Gopril

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: lock test unit signoff plots lint

# Typical-corner closed loop on transistors
lock:
	tclsh scripts/lock.tcl tt

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	tclsh scripts/signoff.tcl $(CONFIGS)

plots:
	tclsh scripts/lock.tcl tt --plot-only

# Control logic, Verilator lint
lint:
	verilator --lint-only -Wall --top-module gopril_logic rtl/*.sv
