# ------------------------------------------------------------------------------
# synth_logic.tcl  -  dac_logic to sky130_fd_sc_hd cells with Yosys
# ------------------------------------------------------------------------------
# Run as: yosys -c tools/synth_logic.tcl, with LOGIC_ROOT (project) and
# LOGIC_OUT (output folder) in the environment.

yosys -import

set root    $::env(LOGIC_ROOT)
set out     $::env(LOGIC_OUT)
set pdk     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set cells   $pdk/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $cells/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# The low-power isolation cells carry extra supply pins, and probe cells are
# not logic.
set dont_use {-dont_use *lpflow* -dont_use *probe*}

# ==============================================================================
# Elaboration and generic synthesis
# ==============================================================================
read_slang $root/rtl/dwa_encoder.sv $root/rtl/dac_logic.sv --top dac_logic
synth -top dac_logic -flatten

# ==============================================================================
# Technology mapping
# ==============================================================================
dfflibmap {*}$dont_use -liberty $liberty
abc {*}$dont_use -liberty $liberty
opt_clean -purge

# Tie cells for constants, buffers where one net would carry two names, so
# that write_spice needs no jumper sources
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

tee -q -o $out/dac_logic_cells.stat stat -liberty $liberty
write_verilog -noattr $out/dac_logic_cells.v

# ==============================================================================
# SPICE netlist
# ==============================================================================
# Blackboxes with the pin order of the cell SPICE, power pins included
splitnets -ports
read_verilog -lib $out/sky130_fd_sc_hd_stubs.v
write_spice -neg VSS -pos VDD $out/dac_logic_yosys.spice
