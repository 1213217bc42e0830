# Real-number model in Verilator

BUILD := $(abspath $(CURDIR)/../build/model)
SOURCES := modulator.sv harness.sv
VERILATOR ?= verilator

.PHONY: all clean

all: $(BUILD)/modulator

# --binary builds the executable with a main and --timing for the harness's phase delays.
# The C++ is compiled at Verilator's default optimisation, without machine-specific flags.
$(BUILD)/modulator: $(SOURCES) Makefile
	@command -v $(VERILATOR) >/dev/null || { echo "verilator is not installed or not on PATH"; exit 1; }
	@mkdir -p $(BUILD)
	$(VERILATOR) --binary --timing -Wall -j 0 --top-module harness --Mdir $(BUILD)/obj -o modulator $(SOURCES)
	cp $(BUILD)/obj/modulator $@

clean:
	rm -rf $(BUILD)
