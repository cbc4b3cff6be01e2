# ----------------------------------------------------------------------------
# flow.mk  stock OpenROAD flow of the sequencer
# ----------------------------------------------------------------------------
FLOW_WORK  := $(BUILD)/flow
FLOW_FINAL := $(FLOW_WORK)/results/ihp-sg13g2/sequencer/base

.PHONY: flow flow-png

flow:
	bash flow/sequencer_flow.sh $(FLOW_WORK)
	$(PYTHON) tools/flow_report.py $(FLOW_WORK)

flow-png: flow
	klayout -zz -r tools/layout_png.py -rd gds=$(FLOW_FINAL)/6_final.gds \
	    -rd png=doc/sequencer_layout.png -rd width=600
