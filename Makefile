# ------------------------------------------------------------------------------
# Makefile  -  build, test and sign-off of the calibration DAC
# ------------------------------------------------------------------------------

ROOT  := $(CURDIR)
BUILD := build

.PHONY: all test signoff run crossings clean setup

all: logic-cosim logic-cells

include mk/*.mk

# ==============================================================================
# Checks
# ==============================================================================

test: logic-test
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/dac.toml

# main job: the whole DAC converting at the typical corner
run: all
	signoff sim signoff/dac.toml run --corner tt

# short benches at the crossings of the ranges, recorded in doc/crossings.rst
crossings: all
	signoff run signoff/crossings.toml

clean:
	rm -rf $(BUILD) spec

# ==============================================================================
# Set-up
# ==============================================================================

# Python packages for the tests, the bench scripts and the layout; the EDA
# tools and the kit come with the machine.
setup:
	python3 -m pip install --quiet --no-cache-dir --root-user-action=ignore pytest numpy gdstk==1.0.2 matplotlib==3.11.2
