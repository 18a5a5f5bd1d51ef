# ------------------------------------------------------------------------------
# config.mk  -  stock flow settings of dac_logic
# ------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG; flow/run.sh sets
# FLOW_ROOT (the project) and WORK_HOME (build/flow).

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = dac_logic
export DESIGN_NICKNAME    = dac_logic
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(FLOW_ROOT)/rtl/dwa_encoder.sv \
                            $(FLOW_ROOT)/rtl/dac_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_ROOT)/flow/dac_logic.sdc

# POST_CTS_TCL reads the constraints again; SDC_FILE is unset by then
export DAC_LOGIC_SDC      = $(SDC_FILE)

# ==============================================================================
# Corners
# ==============================================================================
# Both Liberty views lie outside the operating range (1.62 to 1.98 V,
# -20 to 85 C). The cold slow view is taken because it is about 4 % slower
# than ss_100C_1v60 at this supply. flow/figures.tcl reads the same two.
LIBERTY_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ==============================================================================
# Floorplan
# ==============================================================================
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 0.5
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45
export IO_CONSTRAINTS     = $(FLOW_ROOT)/flow/pins.tcl
export PLACE_PINS_ARGS    = -min_distance 3 -min_distance_in_tracks

# ==============================================================================
# Timing repair
# ==============================================================================
# Repair after the tree runs in POST_CTS_TCL, with the ports timed against
# the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
