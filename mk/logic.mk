# ------------------------------------------------------------------------------
# logic.mk  -  dac_logic benches, co-simulation and cell views
# ------------------------------------------------------------------------------

LOGIC_BUILD      := $(BUILD)/logic
LOGIC_RTL        := rtl/dwa_encoder.sv rtl/dac_logic.sv
LOGIC_PDK        := $(or $(PDK_ROOT),/opt/pdk)
LOGIC_CELL_SPICE := $(LOGIC_PDK)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LOGIC_PYTHON     := $(or $(PYTHON_EXE),python3)

.PHONY: logic-test logic-bench logic-reset logic-cosim logic-smoke logic-cells logic-cells-smoke

# ==============================================================================
# RTL testbench
# ==============================================================================
$(LOGIC_BUILD)/tb_dac_logic.vvp: $(LOGIC_RTL) tests/rtl/tb_dac_logic.sv tests/rtl/dac_logic_signals.svh
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -I tests/rtl -s tb_dac_logic -o $@ $(filter %.sv,$^)

logic-test: $(LOGIC_BUILD)/tb_dac_logic.vvp
	vvp -n -N $<

# ==============================================================================
# Logic bench around the model and reset test
# ==============================================================================
logic-bench:
	python3 benches/logic_rtl.py bench

logic-reset:
	python3 benches/logic_rtl.py reset

# ==============================================================================
# Co-simulation view for d_cosim
# ==============================================================================
$(LOGIC_BUILD)/dac_logic_bits.sv $(LOGIC_BUILD)/dac_logic_cosim.spice &: tools/logic_cosim.py
	@mkdir -p $(LOGIC_BUILD)
	$(LOGIC_PYTHON) tools/logic_cosim.py $(LOGIC_BUILD) --vvp $(LOGIC_BUILD)/dac_logic_bits.vvp

$(LOGIC_BUILD)/dac_logic_bits.vvp: $(LOGIC_RTL) $(LOGIC_BUILD)/dac_logic_bits.sv
	iverilog -g2012 -s dac_logic_bits -o $@ $^

logic-cosim: $(LOGIC_BUILD)/dac_logic_cosim.spice $(LOGIC_BUILD)/dac_logic_bits.vvp

logic-smoke: logic-cosim
	cd tests/rtl && ngspice -b cosim_smoke.sp > $(ROOT)/$(LOGIC_BUILD)/cosim_smoke.log 2>&1; \
	  status=$$?; grep -E "FAIL|cosim smoke" $(ROOT)/$(LOGIC_BUILD)/cosim_smoke.log; exit $$status

# ==============================================================================
# Standard-cell view
# ==============================================================================
$(LOGIC_BUILD)/sky130_fd_sc_hd_stubs.v: tools/logic_cells.py
	@mkdir -p $(@D)
	$(LOGIC_PYTHON) tools/logic_cells.py stubs --cells $(LOGIC_CELL_SPICE) --out $@

$(LOGIC_BUILD)/dac_logic_yosys.spice: $(LOGIC_RTL) tools/synth_logic.tcl $(LOGIC_BUILD)/sky130_fd_sc_hd_stubs.v
	LOGIC_ROOT=$(ROOT) LOGIC_OUT=$(ROOT)/$(LOGIC_BUILD) TMPDIR=/tmp \
	  yosys -q -l $(LOGIC_BUILD)/synth.log -c tools/synth_logic.tcl

$(LOGIC_BUILD)/dac_logic_cells.spice: $(LOGIC_BUILD)/dac_logic_yosys.spice tools/logic_cells.py tools/logic_cosim.py
	$(LOGIC_PYTHON) tools/logic_cells.py wrap --cells $(LOGIC_CELL_SPICE) \
	  --netlist $< --out $@

logic-cells: $(LOGIC_BUILD)/dac_logic_cells.spice
	@head -2 $< | tail -1 | sed 's/^\* /logic cells: /'

logic-cells-smoke: logic-cells
	cd tests/rtl && ngspice -b cells_smoke.sp > $(ROOT)/$(LOGIC_BUILD)/cells_smoke.log 2>&1; \
	  status=$$?; grep -E "FAIL|off_rail|idle_current|cells smoke" $(ROOT)/$(LOGIC_BUILD)/cells_smoke.log; exit $$status
