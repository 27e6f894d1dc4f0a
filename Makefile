IVERILOG ?= iverilog
BUILD := build

RTL_SOURCES := rtl/zcs_search.sv

.PHONY: rtl clean

rtl: $(BUILD)/rtl/zcs_search.vvp

$(BUILD)/rtl/zcs_search.vvp: $(RTL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -s zcs_search -o $@ $^

clean:
	rm -rf $(BUILD)/rtl
