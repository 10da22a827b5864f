# Gopril

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: lock test unit signoff plots crossings lint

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

# Each block's shortest bench at the crossings of the ranges, outside CI (make -j4 crossings)
CROSSING_BENCHES := vco div pump bias pfd port leak

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%:
	tclsh scripts/crossings.tcl $*

# Control logic, Verilator lint
lint:
	verilator --lint-only -Wall --top-module gopril_logic rtl/*.sv
