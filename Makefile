# Cayro channel build

# The kit's xschemrc reads these too
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := cayro_tia cayro_idac cayro_bias cayro_comparator cayro_capdac
XSCHEM_RC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/cayro_sar_cosim.so
VENV := build/venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= python3
RUN ?= build/signoff/cayro/spec

# The benches' scripts run as python3, so the project's environment comes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlist cosim sim test crossings clean layout logic flow plots venv

all: netlist cosim layout

# Make the project's Python environment from the pinned packages
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# Run the whole channel at typical and print its code
sim: all venv
	signoff sim signoff/cayro.toml channel --corner tt

# Run the SAR logic bench and reset test in Icarus
logic:
	signoff sim signoff/cayro.toml logic_bench logic_reset --corner tt --out build/logic

# Check the measurement code, then sign off every configuration and show what is still open
test: all venv
	$(PYTHON) -m pytest -q tests
	@status=0; \
	signoff run signoff/cayro.toml || status=1; \
	signoff run signoff/cayro_tia.toml || status=1; \
	signoff run signoff/cayro_capdac.toml || status=1; \
	signoff run signoff/cayro_comparator.toml || status=1; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

# Draw the README's plots from a whole run, and each drawn cell's layout
plots: venv layout
	$(PYTHON) tools/plot_results.py $(RUN) doc
	for cell in $(LAYOUTS); do $(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png; done

# Route and time the SAR logic in the stock flow, into build/flow
flow:
	sh flow/run.sh

# Run each block's shortest bench at the five corner crossings and tabulate them
CROSSING_CORNERS := ff_lv_hot_rclow,ss_lv_cold_rclow,ff_hv_hot_rchigh,ss_lv_hot_rchigh,ff_hv_cold_rclow
CROSSING_BENCHES := startup vi_loop loop wake noise powerdown testmode adc
crossings: all venv
	mkdir -p build && git rev-parse --short HEAD > build/crossings.commit
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 0 --out build/crossings | tee build/crossings.log
	cp build/crossings.commit build/crossings/commit
	$(PYTHON) tools/crossings_table.py build/crossings build/crossings.log doc/crossings.md

netlist: $(NETLISTS)

build/xschem/xschemrc: $(XSCHEM_RC)
	mkdir -p build/xschem $(or $(HOME),/tmp)/.xschem
	cp $< $@
	echo 'append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' >> $@

# Netlist each leaf cell as a real .subckt
build/xschem/%.spice: xschem/%.sch xschem/%.sym build/xschem/xschemrc
	xschem -n -s -q -x --rcfile build/xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	grep -q '^\.subckt $*' $@

clean:
	rm -rf build

# Build the logic for d_cosim and check the vector order its shim will use
$(COSIM): rtl/cayro_sar_ctrl.sv rtl/cayro_sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cat $^ > build/cosim/cayro_sar_cosim.v
	cd build/cosim && ngspice vlnggen -- -sv --top-module cayro_sar_cosim cayro_sar_cosim.v > vlnggen.log 2>&1
	test -f $@
	sed -n 2,3p build/cosim/cayro_sar_cosim_obj_dir/outputs.h | tr -d '\n ' | \
	  grep -q 'VL_DATA(,out_hi,31,0)VL_DATA(,out_lo,31,0)'

cosim: $(COSIM)

# Draw each laid-out cell in Magic from its script
LAYOUTS := cayro_tia cayro_capdac cayro_comparator
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; false)
	test -f build/layout/$*.mag
	test -f $@
