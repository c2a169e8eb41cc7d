CELLS := input_pad csa shaper trim_dac discriminator pulse_stretcher
NETLISTS := $(CELLS:%=build/netlist/%.spice)
COSIM := build/logic/trim_search_cosim.so
CONFIG := signoff/channel.toml
LAYOUTS := input_pad csa
GDS := $(LAYOUTS:%=build/layout/%.gds)
PYTHON_EXE ?= python3
DATASHEET_RUN := build/signoff/channel/spec
DATASHEET := doc/datasheet

.PHONY: all netlists logic logic-bench logic-flow layouts pictures datasheet-plots test test-logic test-python channel signoff clean
.PHONY: runs runs-leakage runs-startup-mismatch runs-pz-mismatch runs-crossings runs-trim100
.PHONY: runs-rate-long runs-leakage-blr runs-search-beam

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

# the datasheet's curves from the spec folder of a whole sign-off run
datasheet-plots:
	python3 tools/datasheet_plots.py $(DATASHEET_RUN) $(DATASHEET)

logic: $(COSIM)

# the benches' search for d_cosim; Verilator's library, unlike Icarus's, restarts with every
# analysis of an ngspice session. vlnggen names the library after its first .v argument.
$(COSIM): rtl/trim_search.sv rtl/trim_search_cosim.sv
	rm -rf build/logic/verilated
	mkdir -p build/logic/verilated
	printf '`include "trim_search.sv"\n`include "trim_search_cosim.sv"\n' > build/logic/verilated/trim_search_cosim.v
	cd build/logic/verilated && ngspice vlnggen +incdir+$(CURDIR)/rtl trim_search_cosim.v
	cp build/logic/verilated/trim_search_cosim.so $@.new && mv $@.new $@

# the search's testbench and reset test in Icarus, with their figures
logic-bench:
	benches/logic_bench.sh

# the search through the kit's stock OpenROAD flow, in build/logic_flow
logic-flow:
	benches/logic_flow.sh

test: test-logic test-python

# the bench exits 0 with failures counted, so the test also reads its figures
test-logic:
	mkdir -p build/logic_bench
	benches/logic_bench.sh > build/logic_bench/figures.txt
	cat build/logic_bench/figures.txt
	grep -qx 'failures = 0' build/logic_bench/figures.txt
	grep -qx 'unknown_outputs = 0' build/logic_bench/figures.txt

test-python:
	python3 -m unittest discover -s tests/python -t . -v

# the channel at the typical corner, search in the loop
channel: all
	signoff sim $(CONFIG) channel --corner tt

signoff: all
	signoff run signoff/frontend.toml
	signoff run $(CONFIG)

clean:
	rm -rf build

# long runs outside CI, each into its own folder under build/runs with a short table at the end
RUNS_CONFIG := runs/runs.toml
RUNS := build/runs
RUN_CORNERS := tt ss_cold ss_hot ff_hot
RUN_LEAKAGES := 0 1e-10 1e-9
SERVO_LEAKAGES := 0,1e-12,1e-11,3e-11,1e-10,1e-9
MISMATCH_CORNERS := tt ss_hot
STARTUP_LEAKAGE := 1e-9
CROSSINGS := ss_cold ff_hot_low ss_cold_low_rc ff_hot_high_rc
MISMATCH_SAMPLES := 20
TRIM_SAMPLES := 100
SEED := 0
JOBS := 2
comma := ,
space := $(empty) $(empty)

# $(call run_sim,FOLDER,BENCHES AND OPTIONS): one signoff sim, its output beside the folder
# and its CPU time in FOLDER.cpu. A row that misses its limit is a result here, so the exit
# status is left to the summary, which fails on any run that gave no figures.
run_sim = mkdir -p $(dir $(1)) && /usr/bin/time -f '%U %S %e' -o $(1).cpu \
	signoff sim $(RUNS_CONFIG) $(2) --seed $(SEED) -j $(JOBS) --out $(1) > $(1).log 2>&1 || true

# $(call tree,FOLDER): the commit that a run simulates, and whether the tree differed from it
tree = mkdir -p $(1) && { git log -1 --format='%h %cs' && git status --porcelain --untracked-files=no | head -1; } > $(1)/tree.txt

runs: runs-crossings runs-pz-mismatch runs-leakage runs-trim100 runs-startup-mismatch runs-rate-long runs-leakage-blr \
	runs-search-beam

runs-leakage: all
	rm -rf $(RUNS)/leakage
	$(call tree,$(RUNS)/leakage)
	for corner in $(RUN_CORNERS); do \
	  for leakage in $(RUN_LEAKAGES); do \
	    $(call run_sim,$(RUNS)/leakage/$$corner-$$leakage,startup channel_leakage --corner $$corner --at ileak=$$leakage); \
	  done; \
	  $(call run_sim,$(RUNS)/leakage/servo-$$corner,stability_leakage --corner $$corner --at ileak=$(SERVO_LEAKAGES)); \
	done
	$(call run_sim,$(RUNS)/leakage/step,leakage_step --corner $(subst $(space),$(comma),$(RUN_CORNERS)) --at ileak=0)
	python3 runs/summary.py leakage $(RUNS)/leakage

runs-startup-mismatch: all
	rm -rf $(RUNS)/startup_mismatch
	$(call tree,$(RUNS)/startup_mismatch)
	for corner in $(MISMATCH_CORNERS); do \
	  $(call run_sim,$(RUNS)/startup_mismatch/$$corner,startup_search --corner $$corner --samples $(MISMATCH_SAMPLES) --at ileak=$(STARTUP_LEAKAGE)); \
	done
	python3 runs/summary.py startup-mismatch $(RUNS)/startup_mismatch

runs-pz-mismatch: all
	rm -rf $(RUNS)/pz_mismatch
	$(call tree,$(RUNS)/pz_mismatch)
	$(call run_sim,$(RUNS)/pz_mismatch/tt,pulse --corner tt --samples $(MISMATCH_SAMPLES) --at ileak=2e-10)
	python3 runs/summary.py pz-mismatch $(RUNS)/pz_mismatch

runs-crossings: all
	rm -rf $(RUNS)/crossings
	$(call tree,$(RUNS)/crossings)
	for corner in $(CROSSINGS); do \
	  $(call run_sim,$(RUNS)/crossings/$$corner,pulse dac stability startup noise --corner $$corner); \
	done
	python3 runs/summary.py crossings $(RUNS)/crossings

runs-trim100: all
	rm -rf $(RUNS)/trim100
	$(call tree,$(RUNS)/trim100)
	$(call run_sim,$(RUNS)/trim100/tt,trim --corner tt --samples $(TRIM_SAMPLES))
	python3 runs/summary.py trim100 $(RUNS)/trim100

# 5 ms of nominal hits at 100 kHz with the gate on, against the rate model's level
runs-rate-long: all
	rm -rf $(RUNS)/rate_long
	$(call tree,$(RUNS)/rate_long)
	$(call run_sim,$(RUNS)/rate_long/tt,rate_long --corner tt)
	cat $(RUNS)/rate_long/tt.log

# a search at 0 nA, then a step to 1 nA with the gate and the restore on
runs-leakage-blr: all
	rm -rf $(RUNS)/leakage_blr
	$(call tree,$(RUNS)/leakage_blr)
	$(call run_sim,$(RUNS)/leakage_blr/all,leakage_step_blr --corner $(subst $(space),$(comma),$(RUN_CORNERS)) --at ileak=0)
	cat $(RUNS)/leakage_blr/all.log

# a search restarted with the gate enabled while 100 kHz of hits arrive
runs-search-beam: all
	rm -rf $(RUNS)/search_beam
	$(call tree,$(RUNS)/search_beam)
	$(call run_sim,$(RUNS)/search_beam/tt,search_under_beam --corner tt)
	cat $(RUNS)/search_beam/tt.log
