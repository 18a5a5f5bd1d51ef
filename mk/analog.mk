# ------------------------------------------------------------------------------
# analog.mk  -  gm/ID tables and OTA sizing
# ------------------------------------------------------------------------------

GMID_DIR := $(BUILD)/gmid

.PHONY: tables sizes

# tables at the typical corner and at the slow, cold, low-supply corner
tables: $(GMID_DIR)/nfet_l1p00_tt.csv $(GMID_DIR)/nfet_l1p00_ss.csv

$(GMID_DIR)/nfet_l1p00_tt.csv: $(ROOT)/tools/gmid.py
	python3 $(ROOT)/tools/gmid.py --corner tt --temp 27 --vdd 1.8 --out $(GMID_DIR)

$(GMID_DIR)/nfet_l1p00_ss.csv: $(ROOT)/tools/gmid.py
	python3 $(ROOT)/tools/gmid.py --corner ss --temp -20 --vdd 1.62 --out $(GMID_DIR)

sizes: tables
	python3 $(ROOT)/tools/size_ota.py --tables $(GMID_DIR) --corner tt
