CELLS := input_pad csa shaper trim_dac discriminator
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/logic/trim_search_cosim.vvp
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

$(COSIM): rtl/trim_search.sv rtl/trim_search_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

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
