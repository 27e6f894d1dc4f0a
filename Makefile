IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

RTL_SOURCES := rtl/zcs_search.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup rtl timer test unit signoff sizing plots convergence crossings mismatch clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: $(BUILD)/rtl/zcs_search.vvp

$(BUILD)/rtl/zcs_search.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s zcs_search -o $@ $^

# the timer at the typical corner
timer: setup rtl
	$(SIGNOFF) sim signoff/delaytrim.toml dnl --corner tt --samples 0
	$(SIGNOFF) sim signoff/delaytrim.toml loop --corner tt --at vteg=0.06,0.15

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit signoff

# regenerates the committed tables in sizing/tables
sizing:
	cd sizing && $(PYTHON) gmid.py && $(PYTHON) res_tc.py && $(PYTHON) first_cut.py

plots: setup
	$(PYTHON) doc/plots.py

# records made outside CI, each written to doc/ by its script
convergence: rtl
	$(PYTHON) verify/convergence.py

crossings: rtl
	$(PYTHON) verify/crossings.py

mismatch: rtl
	$(PYTHON) verify/mismatch.py

clean:
	rm -rf $(BUILD)
