// ------------------------------------------------------------------------------
// dac_logic_signals.svh  -  the ports of dac_logic but clk and rst_n, as the
// testbenches of tests/rtl declare them
// ------------------------------------------------------------------------------
// Inputs start at code 0 with DWA, test mode and standby off; the outputs are
// left to the logic. Each bench declares its own clock and reset, whose
// starting values differ.

logic [11:0] code      = '0;
logic        dwa_en    = 1'b0;
logic        test_en   = 1'b0;
logic        test_side = 1'b0;
logic [5:0]  test_unit = 6'd63;
logic        stby      = 1'b0;
logic [62:0] th_msb;
logic [62:0] th_lsb;
logic        sel_p;
logic        sel_n;
logic        raz;
logic        ready;
