# ------------------------------------------------------------------------------
# model.mk  -  real-number model, Verilator runner and its tables
# ------------------------------------------------------------------------------

MODEL_BUILD   := $(BUILD)/model
MODEL_BINARY  := $(MODEL_BUILD)/model_bench
MODEL_SOURCES := rtl/dwa_encoder.sv rtl/dac_logic.sv model/dac_model.sv model/model_bench.sv
PARAMS        ?= model/ideal.params
MODEL_JOBS    ?= 1

# gcc 12 miscompiles the model under -march=native on some hosts, so the
# flags are given here in full and the environment's are cleared.
MODEL_CFLAGS := -O2 -fno-fast-math
MODEL_OPT    := OPT_FAST=-O2 OPT_SLOW=-O1 OPT_GLOBAL=-O2

.PHONY: model predict model-sweep

all: model

model: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) mk/model.mk
	@mkdir -p $(MODEL_BUILD)
	env CFLAGS= CXXFLAGS= CPPFLAGS= LDFLAGS= \
	  verilator --binary --timing --threads 1 -j 2 -Wall -Wno-DECLFILENAME \
	  --top-module model_bench --Mdir $(MODEL_BUILD)/obj -o ../model_bench \
	  -CFLAGS "$(MODEL_CFLAGS)" -MAKEFLAGS "$(MODEL_OPT)" \
	  $(MODEL_SOURCES) > $(MODEL_BUILD)/build.log 2>&1 \
	  || { cat $(MODEL_BUILD)/build.log; exit 1; }

# ==============================================================================
# Tester prediction and mismatch sweep
# ==============================================================================
predict: $(MODEL_BINARY)
	@test -n "$(CAPTURE)" || { echo "predict: give CAPTURE=FILE" >&2; exit 1; }
	python3 -m kabdwa.testmode $(CAPTURE) > $(MODEL_BUILD)/predict_errors.txt
	python3 -m kabdwa.model predict $(MODEL_BUILD)/predict_errors.txt --params $(PARAMS) --binary $(MODEL_BINARY)

model-sweep: $(MODEL_BINARY)
	python3 -m kabdwa.model sweep --params $(PARAMS) --binary $(MODEL_BINARY) \
	  --sigmas 0.001,0.002,0.005,0.01,0.02 --jobs $(MODEL_JOBS) --out doc/model_sweep.rst
