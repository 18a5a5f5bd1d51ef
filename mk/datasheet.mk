# ------------------------------------------------------------------------------
# datasheet.mk  -  datasheet and its plots from one recorded run
# ------------------------------------------------------------------------------
# RUN is a sign-off run of signoff/dac.toml, RUN_COMMIT the file that names
# its commit (.ci/run writes build/ci_commit.txt).

RUN            ?= $(BUILD)/signoff/dac
RUN_COMMIT     ?= $(BUILD)/ci_commit.txt
SCHEMATIC_RUN  ?= $(BUILD)/datasheet/schematic
DATASHEET_JOBS ?= 3

.PHONY: datasheet datasheet-schematic

datasheet: $(MODEL_BINARY)
	python3 tools/datasheet_plots.py --run $(RUN) --binary $(MODEL_BINARY) --jobs $(DATASHEET_JOBS)
	python3 tools/datasheet.py --run $(RUN) --run-commit $(RUN_COMMIT) --schematic $(SCHEMATIC_RUN) --out doc/datasheet.md

# step and inl with every block a schematic, for the datasheet's middle column
datasheet-schematic: all
	signoff sim signoff/dac.toml step inl --schematic --corner tt,ss_cold,ff_hot -j $(DATASHEET_JOBS) --out $(SCHEMATIC_RUN)
	git rev-parse HEAD > $(SCHEMATIC_RUN)/commit.txt
