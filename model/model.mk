# ----------------------------------------------------------------------------
# model.mk  Verilator build of the real-number model
# ----------------------------------------------------------------------------
MODEL_DIR     := $(BUILD)/model
MODEL_SOURCES := model/model_params.sv model/pixel.sv model/replica.sv model/transconductor.sv \
                 model/multiplier.sv model/summer.sv model/converter.sv model/channel_model.sv \
                 rtl/sequencer.sv
MODEL_BENCH   := $(MODEL_DIR)/kernel_bench

.PHONY: model

all: model

# ---- Verilator build -----------------------------------------------------------
model: $(MODEL_BENCH)

$(MODEL_BENCH): $(MODEL_SOURCES) model/kernel_bench.sv
	rm -rf $(MODEL_DIR)/obj && mkdir -p $(MODEL_DIR)
	verilator --binary --timing -O2 -Wno-fatal -Wno-ZERODLY --top-module kernel_bench \
	    -Mdir $(MODEL_DIR)/obj -o kernel_bench $(MODEL_SOURCES) model/kernel_bench.sv \
	    > $(MODEL_DIR)/verilator.log 2>&1 || { tail -n 30 $(MODEL_DIR)/verilator.log; exit 1; }
	cp $(MODEL_DIR)/obj/kernel_bench $@
