# ----------------------------------------------------------------------------
# logic.mk  logic bench and reset test builds
# ----------------------------------------------------------------------------
LOGIC       := $(BUILD)/logic
LOGIC_RESET := $(BUILD)/logic_reset
LOGIC_MODEL := model/model_params.sv model/pixel.sv model/replica.sv model/transconductor.sv \
               model/multiplier.sv model/summer.sv model/converter.sv model/channel_model.sv
VERILATE    := verilator --binary --timing --timescale 1ns/1ps -Wno-fatal --build-jobs 1 --top-module logic_tb

.PHONY: logic logic-reset
all: logic logic-reset

# ---- logic bench under Verilator -------------------------------------------
# One build runs the frames through the model, the other the sequencer alone
# for the long integrations, which would take the model 20 minutes or more.
logic: $(LOGIC)/model/Vlogic_tb $(LOGIC)/rtl/Vlogic_tb

$(LOGIC)/model/Vlogic_tb: rtl/sequencer.sv $(LOGIC_MODEL) tb/logic_tb.sv
	rm -rf $(@D) && mkdir -p $(@D)
	$(VERILATE) -Mdir $(@D) rtl/sequencer.sv $(LOGIC_MODEL) tb/logic_tb.sv > $(@D)/verilator.log 2>&1 \
	    || { tail -n 30 $(@D)/verilator.log; exit 1; }

$(LOGIC)/rtl/Vlogic_tb: rtl/sequencer.sv tb/logic_tb.sv
	rm -rf $(@D) && mkdir -p $(@D)
	$(VERILATE) -DRTL_ONLY -Mdir $(@D) rtl/sequencer.sv tb/logic_tb.sv > $(@D)/verilator.log 2>&1 \
	    || { tail -n 30 $(@D)/verilator.log; exit 1; }

# ---- reset test under Icarus -----------------------------------------------
logic-reset: $(LOGIC_RESET)/logic_reset.vvp

$(LOGIC_RESET)/logic_reset.vvp: rtl/sequencer.sv tb/logic_reset_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer.sv tb/logic_reset_tb.sv
