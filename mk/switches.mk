# ------------------------------------------------------------------------------
# switches.mk  -  delay tables and switch and driver sizing
# ------------------------------------------------------------------------------

DELAY_DIR := $(BUILD)/delay

.PHONY: delays switch-sizes

# tables at the typical corner and at the slow, cold, low-supply corner
delays: $(DELAY_DIR)/ron_tt.csv $(DELAY_DIR)/ron_ss.csv

$(DELAY_DIR)/ron_tt.csv: $(ROOT)/tools/delay.py
	python3 $(ROOT)/tools/delay.py --corner tt --temp 27 --vdd 1.8 --out $(DELAY_DIR)

$(DELAY_DIR)/ron_ss.csv: $(ROOT)/tools/delay.py
	python3 $(ROOT)/tools/delay.py --corner ss --temp -20 --vdd 1.62 --out $(DELAY_DIR)

switch-sizes: delays
	python3 $(ROOT)/tools/size_switches.py --tables $(DELAY_DIR) --corner tt --spice $(ROOT)/spice \
	  > $(DELAY_DIR)/sizes_tt.txt && cat $(DELAY_DIR)/sizes_tt.txt
	python3 $(ROOT)/tools/size_switches.py --tables $(DELAY_DIR) --corner ss --spice $(ROOT)/spice \
	  > $(DELAY_DIR)/sizes_ss.txt && cat $(DELAY_DIR)/sizes_ss.txt
