# ------------------------------------------------------------------------------
# offset.mk  -  offset bench against its settled reference
# ------------------------------------------------------------------------------

OFFSET_BUILD := $(BUILD)/offset
OFFSET_OUT   := $(BUILD)/signoff/offset_reference
OFFSET_JOBS  ?= 4

.PHONY: offset-reference

# the offset deck at ngspice's default charge floor, over 3 and 11 cycles
$(OFFSET_BUILD)/offset_floor.sp: benches/offset.sp
	@mkdir -p $(@D)
	sed -e '1s/.*/* offset_floor: the offset deck at the default chgtol/' \
	    -e 's/^\.options klu chgtol=1e-12$$/.options klu/' $< > $@
	grep -q '^\.options klu$$' $@

$(OFFSET_BUILD)/offset_reference.sp: $(OFFSET_BUILD)/offset_floor.sp
	sed -e '1s/.*/* offset_reference: the offset deck over 11 cycles at the default chgtol/' \
	    -e 's/^tran 20n 1520n$$/tran 20n 5520n/' $< > $@
	grep -q '^tran 20n 5520n$$' $@

# first 12 mismatch samples at ss_cold, all three decks; each sample's figures printed
offset-reference: $(OFFSET_BUILD)/offset_reference.sp $(OFFSET_BUILD)/offset_floor.sp layout
	signoff sim signoff/offset_reference.toml offset offset_reference offset_floor --corner ss_cold --samples 12 \
	  -j $(OFFSET_JOBS) --out $(OFFSET_OUT); \
	  status=$$?; \
	  for sample in $$(seq 1 12); do \
	    short=$$(grep -h '^offset_mv' $(OFFSET_OUT)/spec/offset/ss_cold_sample_$$sample/*.log 2>/dev/null | tail -1); \
	    long=$$(grep -h '^offset_mv' $(OFFSET_OUT)/spec/offset_reference/ss_cold_sample_$$sample/*.log 2>/dev/null | tail -1); \
	    floor=$$(grep -h '^offset_mv' $(OFFSET_OUT)/spec/offset_floor/ss_cold_sample_$$sample/*.log 2>/dev/null | tail -1); \
	    echo "sample $$sample: offset deck $${short:-no figure}, default chgtol $${floor:-no figure}, 11 cycles $${long:-no figure}"; \
	  done; \
	  exit $$status
