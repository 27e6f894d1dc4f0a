IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
BUILD := build

RTL_SOURCES := rtl/zcs_search.sv
MODEL_SOURCES := model/zcs_timer_model.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl rtl_bench layout layout_image timer test unit signoff sizing plots convergence crossings mismatch loop_mismatch cpu_table flow search_cells clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: $(BUILD)/rtl/zcs_search.vvp

$(BUILD)/rtl/zcs_search.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s zcs_search -o $@ $^

# The search's own testbenches, compiled on every run so that a changed source is never
# judged from an old build. The signoff bench rtl runs this target.
rtl_bench:
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -s search_bench -o $(BUILD)/rtl/search_bench.vvp rtl/tb/search_bench.sv $(MODEL_SOURCES) $(RTL_SOURCES)
	$(IVERILOG) -g2012 -Wall -s search_reset -o $(BUILD)/rtl/search_reset.vvp rtl/tb/search_reset.sv $(RTL_SOURCES)
	$(VVP) -n $(BUILD)/rtl/search_bench.vvp
	$(VVP) -n $(BUILD)/rtl/search_reset.vvp

layout: $(BUILD)/gds/dac.gds

$(BUILD)/gds/dac.gds: layout/dac.py
	mkdir -p $(dir $@)
	$(LAYOUT_PYTHON) layout/dac.py $@

# regenerates the committed picture of the DAC
layout_image: layout
	$(KLAYOUT) -zz -r layout/image.py -rd gds=$(BUILD)/gds/dac.gds -rd png=doc/img/dac_layout.png

# the timer at the typical corner
timer: setup rtl layout
	$(SIGNOFF) sim signoff/delaytrim.toml dnl --corner tt --samples 0
	$(SIGNOFF) sim signoff/delaytrim.toml loop --corner tt --at vteg=0.06,0.15

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit signoff

# the stock OpenROAD flow on zcs_search, run in build/flow
flow:
	$(PYTHON) flow/flow.py

# the routed search cells at the macro's rail, slow and typical
search_cells: flow
	$(PYTHON) flow/to_spice.py
	$(SIGNOFF) sim signoff/delaytrim.toml search_cells --corner slow
	$(SIGNOFF) sim signoff/delaytrim.toml search_cells --corner tt --at vdd=0.8

# regenerates the committed tables in sizing/tables
sizing:
	cd sizing && $(PYTHON) gmid.py && $(PYTHON) res_tc.py && $(PYTHON) first_cut.py

plots: setup
	$(PYTHON) doc/plots.py

# records made outside CI, each written to doc/ by its script
convergence: rtl layout
	$(PYTHON) verify/convergence.py

crossings: rtl layout
	$(PYTHON) verify/crossings.py

mismatch: rtl layout
	$(PYTHON) verify/mismatch.py

loop_mismatch: rtl layout
	$(PYTHON) verify/loop_mismatch.py

# CPU of each bench run in signoff's run folders, after make test on the same checkout
RUNS ?= $(BUILD)/signoff/delaytrim
cpu_table:
	$(PYTHON) verify/cpu_table.py $(RUNS)

clean:
	rm -rf $(BUILD)
