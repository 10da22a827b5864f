# Gopril

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: lock loop-full test unit signoff plots crossings lint layout extracted plot-layout plot-tuning setup flow
CORNER ?= tt

# Typical-corner closed loop, split run
lock: setup extracted
	tclsh scripts/lock.tcl $(CORNER)

# Whole transistor loop from the phase step, outside CI (make loop-full CORNER=ff)
loop-full: setup extracted
	tclsh scripts/lock.tcl $(CORNER) --full

test: setup unit extracted signoff

# Install the Python packages that the benches, the model and the tests import
setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p build
	@echo "installing the Python packages of requirements.txt"
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup extracted
	tclsh scripts/signoff.tcl $(CONFIGS)

plots:
	tclsh scripts/lock.tcl tt --full --plot-only

# Each block's shortest bench at the crossings of the ranges, outside CI (make -j4 crossings)
CROSSING_BENCHES := vco div pump bias pfd port leak

crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

crossings-%: extracted
	tclsh scripts/crossings.tcl $*

# Control logic, Verilator lint
lint:
	verilator --lint-only -Wall --top-module gopril_logic rtl/*.sv

# Control logic through the stock OpenROAD flow, into build/flow
flow:
	tclsh flow/flow.tcl

# Drawn cells, one Magic script each
# Magic exits 0 after an error in its script, so the log is searched and the GDS must be new.
LAYOUT_CELLS := cml2cmos tspc_div2
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	rm -f $@ build/layout/$*.mag
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@if grep -q "^Error" build/layout/$*.log; then grep "^Error" build/layout/$*.log; exit 1; fi
	test -s $@

# Drawn cells' netlists for the benches
# Once a cell's own netlist is set, signoff extract writes that one, so Magic's netlist is taken
# with the cell's netlist variable emptied, and a last run matches the reduced netlists.
REDUCED := $(LAYOUT_CELLS:%=build/reduced/%.spice)

extracted: $(REDUCED)
	signoff extract signoff/gopril.toml --out build/signoff/reduced --to build/reduced/matched $(LAYOUT_CELLS)

build/reduced/%.spice: build/layout/%.gds scripts/reduce_extracted.py
	signoff extract signoff/gopril.toml -D $*_netlist= --out build/signoff/extract-$* $*
	@mkdir -p build/reduced
	$(PYTHON) scripts/reduce_extracted.py build/extracted/$*.spice $@

# Drawn cells side by side, with the klayout module of the EDA Python
plot-layout: layout
	$(PYTHON_EXE) scripts/plot_layout.py doc/plots/prescaler_layout.png $(LAYOUT_CELLS:%=build/layout/%.gds)

# Band table at tt, 27 C and both temperature ends, from the vco bench
TUNING_RUNS := build/signoff/tuning/spec/vco

plot-tuning: setup extracted
	signoff sim signoff/gopril.toml vco --corner tt --at temp=-40,27,125 --out build/signoff/tuning
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning.png "vco bench at tt, $$(git rev-parse --short HEAD), schematic with drawn prescaler" \
		$$(for temp in -40 27 125; do echo $$temp=$$(ls -d $(TUNING_RUNS)/tt_temp_$$temp* | head -n 1)/run.log; done)
