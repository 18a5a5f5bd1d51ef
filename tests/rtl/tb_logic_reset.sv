// ------------------------------------------------------------------------------
// tb_logic_reset.sv  -  unknown outputs of dac_logic after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic_reset;

    localparam int SEED          = 4242;
    localparam int RESET_CYCLES  = 4;
    localparam int RANDOM_CYCLES = 400;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b1;
    `include "dac_logic_signals.svh"

    dac_logic dut (.*);

    int samples = 0;
    int unknown = 0;
    int seed    = SEED;

    // Bit by bit with ===, because Icarus 13 misreports $isunknown on
    // port nets
    function automatic int unknown_bits();
        logic [129:0] outputs;
        int           count = 0;
        outputs = {th_msb, th_lsb, sel_p, sel_n, raz, ready};
        for (int i = 0; i < 130; i++)
            count += outputs[i] !== 1'b0 && outputs[i] !== 1'b1;
        return count;
    endfunction

    task automatic sample(input string label);
        int count;
        count = unknown_bits();
        samples++;
        unknown += count;
        if (count != 0 && unknown <= 20 * 130)
            $display("UNKNOWN at %0t, %s: %0d output bits", $time, label, count);
    endtask

    // One 2 MHz cycle, sampled after each edge
    task automatic tick(input string label);
        #125 clk = 1'b1;
        #1 sample(label);
        #249 clk = 1'b0;
        #1 sample(label);
        #124;
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Every register starts unknown: no clock and no reset yet
        #10;
        if (unknown_bits() != 130)
            $fatal(1, "logic reset: %0d output bits known before reset, so the registers do not start unknown",
                   130 - unknown_bits());

        // Reset, with and without the clock
        rst_n = 1'b0;
        #1 sample("reset, clock stopped");
        repeat (RESET_CYCLES)
            tick("reset");
        rst_n = 1'b1;
        #1 sample("reset released");

        // Random codes, test mode and standby
        for (int k = 0; k < RANDOM_CYCLES; k++) begin
            code = 12'($urandom(seed));
            if ($urandom(seed) % 8 == 0)
                dwa_en = ~dwa_en;
            if ($urandom(seed) % 16 == 0)
                test_en = ~test_en;
            test_side = 1'($urandom(seed));
            test_unit = 6'($urandom(seed));
            if ($urandom(seed) % 32 == 0) begin
                stby = ~stby;
                #1 sample("stby changed");
            end
            if ($urandom(seed) % 64 == 0) begin
                #3000 sample("clock stopped");
            end
            tick("random inputs");
        end

        $display("logic reset: %0d samples, %0d unknown output bits", samples, unknown);
        $finish(0);
    end

endmodule
