# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the convolution channel
# ----------------------------------------------------------------------------
BUILD      := build
COSIM      := $(BUILD)/cosim
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
PYTHON     ?= python3

.PHONY: all cosim stimulus layout layout-png test kernel signoff clean

all: cosim stimulus layout

# ---- bench stimulus ------------------------------------------------------------
stimulus: $(BUILD)/kernel/stimulus.inc $(addprefix $(BUILD)/,$(addsuffix /stimulus.inc,settle offset power))

$(BUILD)/kernel/stimulus.inc: tools/kernel_stimulus.py tools/kernels.py tools/timing.py rtl/sequencer.sv tests/cases/patch.txt
	$(PYTHON) tools/kernel_stimulus.py tests/cases/patch.txt $(BUILD)/kernel

$(BUILD)/%/stimulus.inc: tools/bench_stimulus.py tools/kernel_stimulus.py tools/kernels.py tools/timing.py rtl/sequencer.sv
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

# ---- layout ------------------------------------------------------------------
# Each script runs in Magic with the kit's rc file and writes BLOCK.gds into
# the folder it is started in.
LAYOUT     := $(BUILD)/layout
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
BLOCKS     := multiplier summer

layout: $(addprefix $(LAYOUT)/,$(addsuffix .gds,$(BLOCKS)))

$(LAYOUT)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { tail -n 30 $*.log; exit 1; }
	test -s $@ || { tail -n 30 $(LAYOUT)/$*.log; exit 1; }

layout-png: layout
	for block in $(BLOCKS); do \
	    klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

# ---- tests and sign-off -------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

kernel: all
	signoff sim signoff/conv.toml kernel --corner typ

signoff: all
	signoff run signoff/conv.toml

clean:
	rm -rf $(BUILD)
