# Cayro channel build

# The kit's xschemrc reads these too
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

CELLS := cayro_tia cayro_idac cayro_bias cayro_comparator cayro_capdac
XSCHEM_RC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/cayro_sar_cosim.so
PYTHON ?= python3

.PHONY: all netlist cosim sim test clean layout

all: netlist cosim

# Run the whole channel at typical and print its code
sim: all
	signoff sim signoff/cayro.toml channel --corner tt

# Check the measurement code, then sign off every row and show what is still open
test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/cayro.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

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

# Draw the amplifier in Magic from its script
layout: build/layout/cayro_tia.gds

build/layout/cayro_tia.gds: layout/cayro_tia.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc $< > build/layout.log 2>&1 || (tail -20 build/layout.log; false)
	test -f build/layout/cayro_tia.mag
	test -f $@
