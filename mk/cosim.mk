# CO-SIMULATION OBJECTS
# The Icarus image is what the decks load. The Verilator library is an
# alternative for the same wrapper, built on request only.

COSIM_DIR := build/cosim
COSIM_SOURCES := benches/cosim/hydex_mash_cosim.sv rtl/hydex_mash.sv

.PHONY: cosim cosim-verilator

cosim: $(COSIM_DIR)/hydex_mash_cosim.vvp

# The wrapper goes first because its timescale must reach the RTL.
$(COSIM_DIR)/hydex_mash_cosim.vvp: $(COSIM_SOURCES)
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s hydex_mash_cosim -o $@ $(COSIM_SOURCES)

cosim-verilator: $(COSIM_DIR)/hydex_mash_cosim.so

# vlnggen names its output after the first source ending in .v, so the wrapper
# is linked under that name, and -sv keeps it SystemVerilog.
$(COSIM_DIR)/hydex_mash_cosim.so: $(COSIM_SOURCES)
	@mkdir -p $(COSIM_DIR)
	ln -sf $(abspath benches/cosim/hydex_mash_cosim.sv) $(COSIM_DIR)/hydex_mash_cosim.v
	cd $(COSIM_DIR) && ngspice -b /usr/local/share/ngspice/scripts/vlnggen \
	  hydex_mash_cosim.v $(abspath rtl/hydex_mash.sv) -- -sv --top-module hydex_mash_cosim

# Cycles at which the counting divider around the modulator moves fb, for the loop's settling run
cosim: $(COSIM_DIR)/hydex_divmodel_ratios.vvp

$(COSIM_DIR)/hydex_divmodel_ratios.vvp: benches/cosim/hydex_divmodel_ratios.sv benches/cosim/hydex_divmodel_cosim.sv rtl/hydex_mash.sv
	@mkdir -p $(COSIM_DIR)
	iverilog -g2012 -Wall -Wno-timescale -s hydex_divmodel_ratios -o $@ $^
