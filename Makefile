# ----------------------------------------------------------------------------
# Makefile  build, tests and sign-off of the convolution channel
# ----------------------------------------------------------------------------
BUILD      := build
COSIM      := $(BUILD)/cosim
RTL        := rtl/sequencer.sv rtl/sequencer_cosim.sv
PYTHON     ?= python3

.PHONY: all cosim stimulus layout lef extracted loads layout-png cds-png crossings test kernel signoff clean

all: cosim stimulus layout lef extracted loads

# ---- bench stimulus ------------------------------------------------------------
stimulus: $(BUILD)/kernel/stimulus.inc $(addprefix $(BUILD)/,$(addsuffix /stimulus.inc,settle offset power freeze))

$(BUILD)/kernel/stimulus.inc: tools/kernel_stimulus.py tools/kernels.py tools/timing.py rtl/sequencer.sv tests/cases/patch.txt
	$(PYTHON) tools/kernel_stimulus.py tests/cases/patch.txt $(BUILD)/kernel

$(BUILD)/freeze/stimulus.inc: tools/freeze_stimulus.py tools/kernel_stimulus.py tools/kernels.py tools/timing.py rtl/sequencer.sv
	$(PYTHON) tools/freeze_stimulus.py $(BUILD)/freeze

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
BLOCKS     := multiplier summer transconductor bias

layout: $(addprefix $(LAYOUT)/,$(addsuffix .gds,$(BLOCKS)))

$(LAYOUT)/%.gds: layout/%.tcl
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 \
	    || { tail -n 30 $*.log; exit 1; }
	test -s $@ || { tail -n 30 $(LAYOUT)/$*.log; exit 1; }

# Magic writes each block's LEF abstract from its GDS, and the pin check then
# refuses a pin that has no clear square for a via on or above it.
LEF        := $(BUILD)/lef

lef: $(addprefix $(LEF)/,$(addsuffix .lef,$(BLOCKS)))

$(LEF)/%.lef: $(LAYOUT)/%.gds layout/lef.tcl tools/lef_pins.py
	mkdir -p $(LEF) && rm -f $@
	cd $(LEF) && BLOCK=$* magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lef.tcl) < /dev/null > $*.log 2>&1 \
	    || { tail -n 30 $*.log; exit 1; }
	test -s $@ || { tail -n 30 $(LEF)/$*.log; exit 1; }
	$(PYTHON) tools/lef_pins.py $@ > $(LEF)/$*.pins.txt || { rm -f $@; exit 1; }

# Magic extracts every finger as a device of its own, which made the whole
# channel nearly three times slower per time point. The channel simulates the
# extraction with parallel fingers merged back, as the schematic draws them.
EXTRACTED  := $(BUILD)/extracted

extracted: $(addprefix $(EXTRACTED)/,$(addsuffix _merged.spice,$(BLOCKS)))

$(EXTRACTED)/%_merged.spice: $(LAYOUT)/%.gds ip/%.spice tools/merge_parallel.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) tools/merge_parallel.py $(EXTRACTED)/$*.spice $@

layout-png: layout
	for block in $(BLOCKS); do \
	    klayout -zz -r tools/layout_png.py -rd gds=$(LAYOUT)/$$block.gds -rd png=doc/$${block}_layout.png || exit 1; \
	done

# The CDS frame's diagram is drawn from an Icarus run of the RTL.
cds-png: records-plotting
	$(PYTHON) tools/cds_diagram.py doc/cds_frame.png

# ---- input_path loads ----------------------------------------------------------
loads: $(BUILD)/input_path/multiplier_load.spice

$(BUILD)/input_path/multiplier_load.spice: $(EXTRACTED)/multiplier_merged.spice tools/load_diodes.py
	mkdir -p $(dir $@)
	$(PYTHON) tools/load_diodes.py $< $@

# ---- crossings -----------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI. input_path probes
# the multiplier's devices by name, so it runs on the schematics.
crossings: all
	signoff sim signoff/crossings/crossings.toml pixel summer level_shifter freeze -j 4 --out $(BUILD)/crossings/blocks
	signoff sim signoff/crossings/crossings.toml input_path --schematic --at device_probes=1 -j 4 --out $(BUILD)/crossings/input_path
	signoff sim signoff/crossings/crossings.toml kernel settle --corner ff_hot_3v0,ss_cold_3v6 -j 4 --out $(BUILD)/crossings/kernel
	cat $(BUILD)/crossings/blocks/spec/table.md $(BUILD)/crossings/input_path/spec/table.md \
	    $(BUILD)/crossings/kernel/spec/table.md > $(BUILD)/crossings/table.md

# ---- tests and sign-off -------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

kernel: all
	signoff sim signoff/conv.toml kernel --corner typ

signoff: all
	signoff run signoff/conv.toml

clean:
	rm -rf $(BUILD)

include tb/logic.mk
include flow/flow.mk
include model/model.mk
include model/records.mk
