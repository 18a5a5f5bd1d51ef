// ------------------------------------------------------------------------------
// tb_dac_logic.sv  -  self-checking testbench of dac_logic
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dac_logic;

    localparam int SEED = 20251;

    logic        clk       = 1'b0;
    logic        rst_n     = 1'b0;
    `include "dac_logic_signals.svh"

    int passed = 0;
    int failed = 0;

    dac_logic dut (.*);

    // ==========================================================================
    // Helpers
    // ==========================================================================

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // One 2 MHz cycle; inputs change only while clk is low
    task automatic tick();
        #125 clk = 1'b1;
        #250 clk = 1'b0;
        #125;
    endtask

    task automatic ticks(input int n);
        for (int k = 0; k < n; k++)
            tick();
    endtask

    // Reduction XOR instead of $isunknown, which Icarus 13 reports as 1
    // on these port nets even when every bit is known
    function automatic bit known();
        return (^{th_msb, th_lsb, sel_p, sel_n, raz, ready}) !== 1'bx;
    endfunction

    // Reference: n units from start, modulo 63
    function automatic logic [62:0] span(input int start, input int n);
        logic [62:0] units = '0;
        for (int k = 0; k < n; k++)
            units[(start + k) % 63] = 1'b1;
        return units;
    endfunction

    // Rising edges after release until raz falls and until ready rises
    task automatic wake_up(input string label);
        int raz_edge   = 0;
        int ready_edge = 0;
        bit steady     = 1'b1;

        for (int k = 1; k <= 100; k++) begin
            tick();
            if (!known())
                steady = 1'b0;
            if (raz_edge == 0 && !raz)
                raz_edge = k;
            else if (raz_edge != 0 && raz)
                steady = 1'b0;
            if (ready_edge == 0 && ready)
                ready_edge = k;
        end

        // Two synchroniser edges, then 48 cycles of raz
        check(raz_edge == 2 + 48,
              $sformatf("%s: raz fell at edge %0d, expected 50", label, raz_edge));
        check(ready_edge - raz_edge == 16,
              $sformatf("%s: ready %0d cycles after raz, expected 16",
                        label, ready_edge - raz_edge));
        check(steady, $sformatf("%s: raz returned or an output went x", label));
    endtask

    task automatic check_asleep(input string label);
        check(known() && th_msb == '0 && th_lsb == '0 && raz && !ready,
              $sformatf("%s: th_msb %h th_lsb %h raz %b ready %b",
                        label, th_msb, th_lsb, raz, ready));
    endtask

    // Codes through the two-register pipeline against the reference pointer
    task automatic run_codes(input logic [11:0] codes [], input bit rotate,
                             input string label);
        int msb_pointer = 0;
        int lsb_pointer = 0;
        logic [11:0] previous;
        int          m;
        int          l;

        dwa_en = rotate;
        for (int k = 0; k <= codes.size(); k++) begin
            if (k < codes.size())
                code = codes[k];
            tick();
            if (k == 0)
                continue;
            previous = codes[k-1];
            m        = previous[11:6];
            l        = previous[5:0];
            check(th_msb == span(msb_pointer, m) && th_lsb == span(lsb_pointer, l),
                  $sformatf("%s: code %h pointers %0d/%0d th_msb %h th_lsb %h",
                            label, previous, msb_pointer, lsb_pointer,
                            th_msb, th_lsb));
            check(sel_p && sel_n && !raz,
                  $sformatf("%s: sel_p %b sel_n %b raz %b", label, sel_p, sel_n, raz));
            if (rotate) begin
                msb_pointer = (msb_pointer + m) % 63;
                lsb_pointer = (lsb_pointer + l) % 63;
            end
        end
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================

    logic [11:0] codes [];
    int          seed = SEED;
    int          units [5] = '{0, 5, 57, 62, 63};

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset, no clock yet
        #10;
        check(known(), "outputs unknown in reset before any clock");
        check_asleep("reset");
        #1000 rst_n = 1'b1;
        check(known(), "outputs unknown after reset release");
        wake_up("reset");

        // DWA on, pointers wrap modulo 63, once onto exactly 63
        codes = new[24];
        codes[0] = {6'd40, 6'd30};
        codes[1] = {6'd23, 6'd33};
        codes[2] = {6'd30, 6'd50};
        codes[3] = {6'd62, 6'd1};
        codes[4] = {6'd63, 6'd63};
        codes[5] = {6'd0,  6'd0};
        codes[6] = {6'd1,  6'd62};
        codes[7] = {6'd63, 6'd0};
        codes[8] = {6'd0,  6'd63};
        for (int k = 9; k < 24; k++)
            codes[k] = 12'($urandom(seed));
        run_codes(codes, 1'b1, "dwa on");

        // DWA off, units from 0 even on the first cycle
        codes = new[8];
        codes[0] = {6'd17, 6'd45};
        codes[1] = {6'd63, 6'd63};
        codes[2] = {6'd0,  6'd0};
        codes[3] = {6'd1,  6'd62};
        codes[4] = {6'd62, 6'd1};
        for (int k = 5; k < 8; k++)
            codes[k] = 12'($urandom(seed));
        run_codes(codes, 1'b0, "dwa off");

        // Test mode on both sides, raz in every cycle
        dwa_en  = 1'b1;
        code    = 12'hfff;
        test_en = 1'b1;
        for (int side = 0; side < 2; side++) begin
            foreach (units[k]) begin
                test_side = side[0];
                test_unit = 6'(units[k]);
                for (int cycle = 0; cycle < 3; cycle++) begin
                    tick();
                    if (cycle == 0)
                        continue;
                    check(th_msb == (units[k] == 63 ? 63'd0 : 63'd1 << units[k])
                          && th_lsb == '0 && raz
                          && sel_p == (side == 0) && sel_n == (side == 1),
                          $sformatf("test side %0d unit %0d: th_msb %h th_lsb %h sel %b%b raz %b",
                                    side, units[k], th_msb, th_lsb, sel_p, sel_n, raz));
                end
            end
        end

        // Back to DWA, pointers restart at 0
        test_en = 1'b0;
        ticks(1);
        codes = new[4];
        codes[0] = {6'd50, 6'd20};
        codes[1] = {6'd20, 6'd50};
        codes[2] = {6'd33, 6'd44};
        codes[3] = {6'd5,  6'd9};
        run_codes(codes, 1'b1, "dwa after test");

        // Clock stopped, then stby raised and released, then clock restarted
        #5000 stby = 1'b1;
        #10;
        check_asleep("stby after clock stop");
        #5000 stby = 1'b0;
        #10;
        check_asleep("stby released, clock still stopped");
        #5000;
        wake_up("clock stopped first");

        // stby raised with the clock running, then clock stopped and restarted
        code = {6'd20, 6'd20};
        ticks(4);
        stby = 1'b1;
        #10;
        check_asleep("stby with clock running");
        ticks(3);
        check_asleep("stby, clocked");
        #5000;
        check_asleep("stby, clock stopped");
        ticks(3);
        check_asleep("stby, clock restarted");
        stby = 1'b0;
        wake_up("stby first");

        // Summary
        // Run under vvp -N, so $stop exits with status 1
        $display("logic: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $stop(0);
        $finish(0);
    end

endmodule
