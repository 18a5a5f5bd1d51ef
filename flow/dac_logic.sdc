# ------------------------------------------------------------------------------
# dac_logic.sdc  -  CLKL interface of the logic to the analog core
# ------------------------------------------------------------------------------

current_design dac_logic

# ==============================================================================
# Clock
# ==============================================================================
# CLKL from clkgen, rising with phi2
set period 500.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ==============================================================================
# Derates
# ==============================================================================
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ==============================================================================
# Drivers and loads
# ==============================================================================
set code_inputs [get_ports {code[*] dwa_en test_en test_side test_unit[*]}]
set outputs     [get_ports {th_msb[*] th_lsb[*] sel_p sel_n raz ready}]

set_input_transition 0.20 [get_ports clk]
set_input_transition 1.00 [get_ports {code[*] dwa_en test_en test_side test_unit[*] rst_n stby}]

# A th_buffer or line_gate input with its wire
set_load 0.005 $outputs

set_max_transition 1.5 [current_design]

# ==============================================================================
# Inputs
# ==============================================================================
# The tester sets each code in the first half of the CLKL cycle before it
# is registered.
set_input_delay -clock clk -max 250.0 $code_inputs
set_input_delay -clock clk -min   5.0 $code_inputs

# stby and rst_n set every register asynchronously. Their release reaches the
# logic through the two-stage hold synchroniser, and every other register
# loads its reset value while hold is high, so no recovery or removal check
# applies to them.
set_false_path -from [get_ports {rst_n stby}]

# ==============================================================================
# Outputs
# ==============================================================================
# TH, SEL and RAZ must settle within 20 ns of CLKL rising, tree and output
# wiring included, because a TH edge late in phi2 kicks the output by some
# 3.5 mV that the phase cannot settle.
set_output_delay -clock clk -max 480.0 $outputs
set_output_delay -clock clk -min   0.0 $outputs
