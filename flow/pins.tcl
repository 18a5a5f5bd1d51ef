# ------------------------------------------------------------------------------
# pins.tcl  -  pin sides of dac_logic
# ------------------------------------------------------------------------------

# Outputs face the arrays, inputs face the pads
set_io_pin_constraint -direction output -region top:*
set_io_pin_constraint -direction input  -region bottom:*
