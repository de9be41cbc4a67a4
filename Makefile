# SRAM 32x32 macro

PDK_ROOT ?= /opt/pdk
PYTHON   ?= .venv/bin/python
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY  := $(KIT_LIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(KIT_LIB)/spice/sky130_fd_sc_hd.spice
CELLS    := $(wildcard cells/*.spice)

export TMPDIR := /tmp

.PHONY: all synth netlists check-netlists array test clean

all: synth netlists

# Synthesise the control logic to kit cells
synth: build/sram_ctrl.spice

build/sram_ctrl.json: rtl/sram_ctrl.sv
	mkdir -p build
	TERM=xterm yosys -q -l build/sram_ctrl.yosys.log -p "read_liberty -lib $(LIBERTY); read_slang rtl/sram_ctrl.sv; \
	  synth -top sram_ctrl -flatten; \
	  dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
	  abc -dont_use *lpflow* -liberty $(LIBERTY); \
	  opt_clean; check -assert; \
	  stat -liberty $(LIBERTY); \
	  write_json $@"

build/sram_ctrl.spice: build/sram_ctrl.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $(KIT_SPICE) sram_ctrl $@

# Type out the macro netlists from the blocks
netlists: scripts/make_netlists.py $(CELLS)
	$(PYTHON) scripts/make_netlists.py netlists

check-netlists:
	$(PYTHON) scripts/make_netlists.py --check netlists

# Run the array bench at typical
array: synth
	signoff sim signoff/sram.toml array --corner tt

# Run the project's tests and the whole sign-off
test: synth check-netlists
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/sram.toml

clean:
	rm -rf build
