# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the convolution channel
# ----------------------------------------------------------------------------
BUILD      := build
COSIM      := $(BUILD)/cosim
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
PYTHON     ?= python3

.PHONY: all cosim stimulus test kernel signoff clean

all: cosim stimulus

# ---- bench stimulus ------------------------------------------------------------
stimulus: $(BUILD)/kernel/stimulus.inc $(addprefix $(BUILD)/,$(addsuffix /stimulus.inc,settle offset power))

$(BUILD)/kernel/stimulus.inc: tools/kernel_stimulus.py tools/kernels.py tests/cases/patch.txt
	$(PYTHON) tools/kernel_stimulus.py tests/cases/patch.txt $(BUILD)/kernel

$(BUILD)/%/stimulus.inc: tools/bench_stimulus.py tools/kernel_stimulus.py tools/kernels.py
	$(PYTHON) tools/bench_stimulus.py $* $(BUILD)/$*

tests/cases/patch.txt: tools/make_patch.py
	$(PYTHON) tools/make_patch.py > $@

# ---- sequencer for d_cosim ---------------------------------------------------
# vlnggen names its library after a .v source, and ours are .sv, so the
# library comes out as .so and is renamed.
cosim: $(COSIM)/sequencer_cosim.so

$(COSIM)/sequencer_cosim.so: $(RTL)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module sequencer_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 \
	    || { tail -n 30 vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

# ---- tests and sign-off -------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

kernel: all
	signoff sim signoff/conv.toml kernel --corner typ

signoff: all
	signoff run signoff/conv.toml

clean:
	rm -rf $(BUILD)
