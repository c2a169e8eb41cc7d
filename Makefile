CELLS := input_pad csa shaper trim_dac discriminator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/logic/trim_search_cosim.so
CONFIG := signoff/channel.toml
LAYOUTS := input_pad csa
GDS := $(LAYOUTS:%=build/layout/%.gds)
PYTHON_EXE ?= python3

.PHONY: all netlists logic layouts pictures test test-logic test-python channel signoff clean

all: netlists logic layouts

netlists: $(NETLISTS)

build/netlist/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $< build/netlist

layouts: $(GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl tools/layout.sh
	tools/layout.sh $< build/layout

# committed pictures of the drawn cells
pictures: $(GDS)
	$(PYTHON_EXE) tools/layout_png.py doc/layout $^

logic: $(COSIM)

# the benches' search for d_cosim; Verilator's library, unlike Icarus's, restarts with every
# analysis of an ngspice session. vlnggen names the library after its first .v argument.
$(COSIM): rtl/trim_search.sv rtl/trim_search_cosim.sv
	rm -rf build/logic/verilated
	mkdir -p build/logic/verilated
	printf '`include "trim_search.sv"\n`include "trim_search_cosim.sv"\n' > build/logic/verilated/trim_search_cosim.v
	cd build/logic/verilated && ngspice vlnggen +incdir+$(CURDIR)/rtl trim_search_cosim.v
	cp build/logic/verilated/trim_search_cosim.so $@

build/logic/trim_search_tb.vvp: rtl/trim_search.sv tests/logic/trim_search_tb.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

test: test-logic test-python

test-logic: build/logic/trim_search_tb.vvp
	vvp -N $<

test-python:
	python3 -m unittest discover -s tests/python -t . -v

# the channel at the typical corner, search in the loop
channel: all
	signoff sim $(CONFIG) channel --corner tt

signoff: all
	signoff run $(CONFIG)

clean:
	rm -rf build
