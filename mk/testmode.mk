# ------------------------------------------------------------------------------
# testmode.mk  -  test-mode recovery under mismatch
# ------------------------------------------------------------------------------

MISMATCH_OUT  := $(BUILD)/signoff/testmode_mismatch
MISMATCH_JOBS ?= 1

.PHONY: testmode-mismatch

# seeds MISMATCH_JOBS at a time, each with its two runs side by side
testmode-mismatch: logic-cosim
	signoff sim signoff/testmode_mismatch.toml testmode_mismatch --corner tt --samples 3 -j $(MISMATCH_JOBS) --out $(MISMATCH_OUT); \
	  status=$$?; \
	  for log in $(MISMATCH_OUT)/spec/testmode_mismatch/tt_sample_*/command.log; do \
	    echo "$$log: $$(grep '^error_pct' $$log || echo 'no figure')"; \
	  done; \
	  exit $$status
