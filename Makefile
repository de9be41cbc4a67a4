# SRAM 32x32 macro

PDK_ROOT ?= /opt/pdk
PYTHON   := .venv/bin/python
VENV     := .venv/installed
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT_LIB)/spice/sky130_fd_sc_hd.spice
CELLS    := $(wildcard cells/*.spice)

export TMPDIR := /tmp
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all synth netlists built-netlists column-wiring full-netlist layout array array-converged array-settings trim test crossings convergence trim-extremes trim-sweep model-extremes clean

all: synth built-netlists layout

# Create the Python environment
$(VENV): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q --upgrade pip
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# Synthesise the control logic to kit cells
synth: build/sram_ctrl.spice

build/%.json: rtl/sram_ctrl.sv
	mkdir -p build
	TERM=xterm yosys -q -l build/$*.yosys.log -p "read_liberty -lib $(LIBERTY); \
	  read_slang rtl/sram_ctrl.sv --top $*; \
	  synth -top $*; \
	  dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
	  abc -dont_use *lpflow* -liberty $(LIBERTY); \
	  opt_clean; check -assert; \
	  stat -liberty $(LIBERTY); \
	  write_json $@"

build/sram_ctrl.spice: build/sram_ctrl_core.json build/sram_data_bit.json scripts/yosys_to_spice.py $(VENV)
	$(PYTHON) scripts/yosys_to_spice.py $(KIT_SPICE) $@ build/sram_ctrl_core.json build/sram_data_bit.json

# Route the control logic and type out its clock tree
FLOW_FILES := rtl/sram_ctrl.sv $(wildcard flow/*) scripts/flow.sh scripts/flow_sta.tcl scripts/flow_report.py

build/netlists/sram_clock_tree.spice: $(FLOW_FILES) scripts/clock_tree.py $(VENV)
	mkdir -p build/netlists
	bash scripts/flow.sh > build/flow_figures.txt
	$(PYTHON) scripts/clock_tree.py --out $@

# Take the drawn column's wiring from its extraction
column-wiring: layout
	signoff extract --out build/column_wiring --to build/column_wiring signoff/sram_column.toml sram_column
	$(PYTHON) scripts/column_wiring.py build/column_wiring/sram_column.spice layout/column_wiring.tsv

# Type out the macro netlists from the blocks
netlists: scripts/make_netlists.py scripts/column_wiring.py layout/column_wiring.tsv $(CELLS) build/netlists/sram_clock_tree.spice $(VENV)
	$(PYTHON) scripts/make_netlists.py netlists
	cp build/netlists/sram_clock_tree.spice netlists/

# Build them again for signoff to compare with the committed ones
built-netlists: scripts/make_netlists.py scripts/column_wiring.py layout/column_wiring.tsv $(CELLS) build/netlists/sram_clock_tree.spice $(VENV)
	$(PYTHON) scripts/make_netlists.py build/netlists

# Draw the column
layout: build/layout/sram_column.gds

build/layout/sram_column.gds: layout/sram_column.py $(VENV)
	$(PYTHON) layout/sram_column.py $@

# Run the array bench at typical
array: synth built-netlists layout
	signoff sim signoff/sram.toml array --corner tt
	grep -v "^sram_bench" build/signoff/sram.sim.array/spec/array/tt/command.log

# Run the project's tests and the whole sign-off
test: synth built-netlists layout
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	# Run the column's configuration beside the macro's, on a core of its own
	# The macro's takes six jobs at most: its heaviest simulations take up to
	# 3.6 GB and the one leakage run 4.4 GB (doc/ci_cost.md), so six at once
	# stay within 24 GB. The column's log is printed once both have ended.
	signoff run signoff/sram_column.toml > build/sram_column_signoff.log 2>&1 & column=$$!; \
	signoff run -j 6 signoff/sram.toml; macro=$$?; \
	wait $$column; column_status=$$?; \
	cat build/sram_column_signoff.log; \
	exit $$(( macro || column_status ))

# Longer runs outside CI, whose results are recorded in doc/
crossings: synth built-netlists layout
	scripts/crossings.sh

convergence: synth built-netlists layout
	scripts/convergence.sh

trim-extremes: synth built-netlists layout
	scripts/trim_extremes.sh

trim-sweep: synth built-netlists layout
	scripts/trim_sweep.sh

model-extremes: synth built-netlists layout
	scripts/model_extremes.sh

# Fast reads on the full netlist against the critical-column netlist, one corner at a time
# The full netlist takes about 8.6 GB and 25 minutes a corner, so run it alone.
FULL_CORNERS ?= tt ss ff sf fs
full-netlist: synth built-netlists layout
	for corner in $(FULL_CORNERS); do \
	  signoff sim signoff/sram.toml full_netlist --corner $$corner --out build/full_netlist/$$corner || exit 1; \
	done

array-converged: synth built-netlists layout
	signoff sim signoff/sram.toml array_converged --corner tt

# Rerun the start of the array's column deck at several integration settings
array-settings: array
	$(PYTHON) scripts/array_settings.py build/signoff/sram.sim.array/spec/array/tt

trim: synth built-netlists layout
	signoff sim signoff/sram.toml trim --corner tt,ss,ff,sf,fs -j 2 --out build/trim_run

clean:
	rm -rf build
