# ------------------------------------------------------------------------------
# flow.mk  -  routed logic from the stock flow, and its picture
# ------------------------------------------------------------------------------

FLOW_BUILD   := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_BUILD)/results/sky130hd/dac_logic/base
FLOW_GDS     := $(FLOW_RESULTS)/6_final.gds
FLOW_INPUTS  := $(LOGIC_RTL) flow/run.sh flow/config.mk flow/dac_logic.sdc \
                flow/pins.tcl flow/post_cts.tcl flow/figures.tcl

.PHONY: flow flow-picture

# ==============================================================================
# Stock flow
# ==============================================================================
# Every run starts from an empty build/flow and prints the bench's figures.
flow:
	flow/run.sh

$(FLOW_GDS): $(FLOW_INPUTS)
	flow/run.sh

# ==============================================================================
# Picture
# ==============================================================================
# KLayout's Python module draws the routed GDS in batch
flow-picture: doc/logic_layout.png

doc/logic_layout.png: $(FLOW_GDS) layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@ 800
