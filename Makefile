# ophis-quench: builds everything that signoff and the benches read, from source.
# Generated files go to build/ (never committed).

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON   ?= python3

CELLS := sense latch lshift qdrive rdrive decap
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl test event clean
all: netlists rtl

netlists: $(NETLISTS)

# xschem in batch: each leaf schematic becomes a .subckt with its pins in
# the order they are placed in the schematic (the architecture's port order).
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

rtl: build/rtl/quench_timer.vvp

build/rtl/quench_timer.vvp: rtl/quench_timer.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
