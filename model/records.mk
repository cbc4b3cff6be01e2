# ----------------------------------------------------------------------------
# records.mk  model records on test images, transfer and noise
# ----------------------------------------------------------------------------
RECORDS         := $(BUILD)/records
RECORD_CORNERS  := typ slow_cold fast_hot
RECORD_JOBS     ?= 2
RECORD_SEEDS    ?= 100
RECORD_IMAGES   := $(addprefix tests/cases/images/,$(addsuffix .txt,disc edge gradient bars))
RECORD_PARAMS   := $(foreach corner,$(RECORD_CORNERS),$(RECORDS)/params/$(corner).txt)
RECORD_ARGS     := $(foreach corner,$(RECORD_CORNERS),--params $(corner)=$(RECORDS)/params/$(corner).txt)

.PHONY: records records-images records-images-cds records-transfer records-noise records-params records-plotting

records: records-images records-images-cds records-transfer records-noise

# ---- corner parameters -----------------------------------------------------------
# The characterise bench has no row, so signoff run skips it and each corner
# is run here with signoff sim.
records-params: $(RECORD_PARAMS)

$(RECORDS)/params/%.txt: tools/characterise.py tools/model_fits.py $(wildcard model/characterise/*.sp)
	rm -rf $(RECORDS)/params/$*
	signoff sim signoff/conv.toml characterise --corner $* --out $(RECORDS)/params/$*
	cp $(RECORDS)/params/$*/spec/characterise/$*/characterisation/params.txt $@

# ---- plotting -------------------------------------------------------------------
records-plotting:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

# ---- test images -----------------------------------------------------------------
$(RECORD_IMAGES) &: tools/make_images.py
	$(PYTHON) tools/make_images.py tests/cases/images

records-images: $(MODEL_BENCH) $(RECORD_PARAMS) $(RECORD_IMAGES) records-plotting
	mkdir -p $(RECORDS)/images
	$(PYTHON) tools/model_records.py images $(RECORD_ARGS) --jobs $(RECORD_JOBS) --out $(RECORDS)/images \
	    --plot typ:disc --png doc/model_images.png $(RECORD_IMAGES) > $(RECORDS)/images/log.txt; \
	    status=$$?; cat $(RECORDS)/images/log.txt; exit $$status

# ---- test images in the CDS mode ---------------------------------------------------
records-images-cds: $(MODEL_BENCH) $(RECORD_PARAMS) $(RECORD_IMAGES)
	mkdir -p $(RECORDS)/images_cds
	$(PYTHON) tools/model_records.py cds $(RECORD_ARGS) --jobs $(RECORD_JOBS) --out $(RECORDS)/images_cds \
	    $(RECORD_IMAGES) > $(RECORDS)/images_cds/log.txt; \
	    status=$$?; cat $(RECORDS)/images_cds/log.txt; exit $$status

# ---- transfer --------------------------------------------------------------------
records-transfer: $(MODEL_BENCH) $(RECORD_PARAMS) records-plotting
	mkdir -p $(RECORDS)/transfer
	$(PYTHON) tools/model_records.py transfer $(RECORD_ARGS) --jobs $(RECORD_JOBS) --out $(RECORDS)/transfer \
	    --png doc/model_transfer.png > $(RECORDS)/transfer/log.txt; \
	    status=$$?; cat $(RECORDS)/transfer/log.txt; exit $$status

# ---- noise and mismatch ----------------------------------------------------------
records-noise: $(MODEL_BENCH) $(RECORD_PARAMS) records-plotting
	mkdir -p $(RECORDS)/noise
	$(PYTHON) tools/model_records.py noise $(RECORD_ARGS) --jobs $(RECORD_JOBS) --seeds $(RECORD_SEEDS) \
	    --patch tests/cases/patch.txt --out $(RECORDS)/noise --png doc/model_noise.png > $(RECORDS)/noise/log.txt; \
	    status=$$?; cat $(RECORDS)/noise/log.txt; exit $$status
