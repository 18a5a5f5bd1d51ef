# ------------------------------------------------------------------------------
# layout.mk  -  drawn LSB sub-array, MSB unit and picture
# ------------------------------------------------------------------------------

LAYOUT_BUILD  := $(BUILD)/layout
LAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: layout layout-picture

all: layout

layout: $(LAYOUT_BUILD)/lsb_array.gds $(LAYOUT_BUILD)/msb_unit.gds

$(LAYOUT_BUILD)/lsb_array.gds $(LAYOUT_BUILD)/msb_unit.gds: $(LAYOUT_BUILD)/%.gds: layout/lsb_array.py
	@mkdir -p $(@D)
	python3 layout/lsb_array.py $@ --cell $*

# committed picture for the documents; KLayout's Python module draws it
layout-picture: doc/lsb_array.png

doc/lsb_array.png: $(LAYOUT_BUILD)/lsb_array.gds layout/render.py
	$(LAYOUT_PYTHON) layout/render.py $< $@ 1200
