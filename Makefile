# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the convolution channel
# ----------------------------------------------------------------------------
BUILD      := build
COSIM      := $(BUILD)/cosim
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
PYTHON     ?= python3

.PHONY: all cosim stimulus test kernel signoff clean

all: cosim stimulus

# ---- sequencer for d_cosim ---------------------------------------------------
# vlnggen names its library after a .v source, and ours are .sv, so the
# library comes out as .so and is renamed.
cosim: $(COSIM)/sequencer_cosim.so

$(COSIM)/sequencer_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module sequencer_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

clean:
	rm -rf $(BUILD)
