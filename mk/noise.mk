# ------------------------------------------------------------------------------
# noise.mk  -  noise estimate at the three corners
# ------------------------------------------------------------------------------

NOISE_OUT  := $(BUILD)/noise
NOISE_JOBS ?= 3

.PHONY: noise

noise: layout
	signoff sim signoff/noise.toml noise --corner tt,ss_cold,ff_hot -j $(NOISE_JOBS) --out $(NOISE_OUT)
	python3 tools/noise_table.py $(NOISE_OUT) --out doc/noise.csv
	@cat doc/noise.csv
