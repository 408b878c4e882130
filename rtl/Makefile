ROOT    := $(abspath $(CURDIR)/..)
BUILD   := $(ROOT)/build/sar
SOURCES := $(CURDIR)/sar.sv $(CURDIR)/sar_cosim.sv
LIBRARY := $(BUILD)/sar_cosim.so

# A two-state model sees no falling edge when rst_n starts low, so the reset
# branch would wait for the first clock edge. --x-initial-edge fires every edge
# trigger once at time zero, which needs rst_n low at the start of a run.
VERILATOR_FLAGS := --top-module sar_cosim --x-initial-edge

# logic benches write to the signoff run folder, or to build/ outside signoff
SIMULATION := $(or $(SIGNOFF_DIR),$(ROOT)/build/sar_sim)
MODEL      := $(ROOT)/model/vinull.sv

.PHONY: all bench reset clean

all: $(LIBRARY)

# vlnggen names its output after the first .v source, so with .sv sources alone
# it writes .so and _obj_dir/ in the working directory. It runs inside the build
# folder and the library is renamed.
$(LIBRARY): $(SOURCES) Makefile
	rm -rf $(BUILD)
	mkdir -p $(BUILD)
	cd $(BUILD) && ngspice vlnggen -- $(VERILATOR_FLAGS) $(SOURCES)
	mv $(BUILD)/.so $@

# vvp -N exits with status 1 on $stop as well as on $fatal
bench:
	mkdir -p $(SIMULATION)
	iverilog -g2012 -o $(SIMULATION)/sar_bench.vvp $(MODEL) $(CURDIR)/sar.sv $(CURDIR)/sar_bench.sv
	vvp -N $(SIMULATION)/sar_bench.vvp

reset:
	mkdir -p $(SIMULATION)
	iverilog -g2012 -o $(SIMULATION)/sar_reset.vvp $(CURDIR)/sar.sv $(CURDIR)/sar_reset.sv
	vvp -N $(SIMULATION)/sar_reset.vvp

clean:
	rm -rf $(BUILD)
