// ------------------------------------------------------------------------------
// tb_logic_bench.sv  -  logic around the real-number model, self-checking
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_logic_bench;

    localparam int  SEED          = 35;
    localparam int  RANDOM_CODES  = 120;
    localparam int  HOLD          = 20;
    localparam int  ROTATION_HOLD = 2 * 63;
    localparam real HALF_CYCLE_NS = 250.0;

    // Reference and timing
    localparam real LSB_V         = 0.6 / 4096.0;
    localparam real SETTLE_LSB    = 0.25;
    localparam int  SETTLE_CYCLES = 16;
    localparam int  SYNC_EDGES    = 2;
    localparam int  RAZ_CYCLES    = 48;

    // One capacitor C in test mode moves the output by 0.3 V x C / K, 0.3 V
    // being VREFP - VCM or VCM - VREFN. With the parts of model/ideal.params,
    // K holds the side's MSB units, Cf (64 Cu) and Cs in series with the LSB
    // sub-array (1 Cu), so an ideal unit reads 0.3 V / 128.
    localparam real UNIT_SWING_V     = 0.3;
    localparam real FIXED_UNITS      = 65.0;
    localparam real TEST_TOLERANCE_V = 0.1e-6;

    // ==========================================================================
    // Logic and model
    // ==========================================================================
    logic        clk       = 1'b0;
    logic        clkl;
    logic        rst_n     = 1'b0;
    `include "dac_logic_signals.svh"
    real         outp;
    real         outn;

    assign clkl = ~clk;

    dac_logic logic_block (
        .clk       (clkl),
        .rst_n     (rst_n),
        .code      (code),
        .dwa_en    (dwa_en),
        .test_en   (test_en),
        .test_side (test_side),
        .test_unit (test_unit),
        .stby      (stby),
        .th_msb    (th_msb),
        .th_lsb    (th_lsb),
        .sel_p     (sel_p),
        .sel_n     (sel_n),
        .raz       (raz),
        .ready     (ready)
    );

    dac_model model (
        .clk    (clk),
        .stby   (stby),
        .th_msb (th_msb),
        .th_lsb (th_lsb),
        .sel_p  (sel_p),
        .sel_n  (sel_n),
        .raz    (raz),
        .outp   (outp),
        .outn   (outn)
    );

    // ==========================================================================
    // Checks
    // ==========================================================================
    int checks   = 0;
    int failures = 0;
    int seed     = SEED;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 40)
                $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // One cycle: the rising edge of clk ends phi2, then CLKL rises with the
    // falling edge. Outputs are read after the cycle, before the next edge.
    task automatic step();
        clk = 1'b1;
        #(HALF_CYCLE_NS);
        clk = 1'b0;
        #(HALF_CYCLE_NS);
    endtask

    function automatic real vout();
        return outp - outn;
    endfunction

    function automatic logic [62:0] thermometer(input int count);
        logic [62:0] units;
        for (int i = 0; i < 63; i++)
            units[i] = i < count;
        return units;
    endfunction

    function automatic int ones(input logic [62:0] units);
        int total = 0;
        for (int i = 0; i < 63; i++)
            total += units[i] === 1'b1;
        return total;
    endfunction

    // Reduction XOR instead of $isunknown, which Icarus 13 reports as 1 on
    // port nets even when every bit is known
    function automatic bit known();
        return (^{th_msb, th_lsb, sel_p, sel_n, raz, ready}) !== 1'bx;
    endfunction

    // ==========================================================================
    // Unit errors
    // ==========================================================================
    real unit_error [2][63];
    real side_units [2];
    bit  with_errors;

    // The errors are the model's own, which it reads from the file given by
    // +errors=, as fractions of the MSB unit; without the file they are zero.
    // The model has read its files once the first cycle has run.
    task automatic take_unit_errors();
        for (int s = 0; s < 2; s++) begin
            side_units[s] = 0.0;
            for (int i = 0; i < 63; i++) begin
                unit_error[s][i] = model.msb_unit[s][i] / model.c_msb - 1.0;
                side_units[s] += 1.0 + unit_error[s][i];
            end
        end
    endtask

    function automatic real unit_reading(input int side, input int unit);
        if (unit == 63)
            return 0.0;
        return UNIT_SWING_V * (1.0 + unit_error[side][unit]) / (FIXED_UNITS + side_units[side]);
    endfunction

    // Readings of any two units must lie further apart than twice the
    // tolerance, or a wrong unit could pass.
    task automatic check_distinct();
        real closest = 1.0;
        real gap;
        for (int a = 0; a < 126; a++)
            for (int b = a + 1; b < 126; b++) begin
                gap = unit_reading(a / 63, a % 63) - unit_reading(b / 63, b % 63);
                gap = gap < 0.0 ? -gap : gap;
                if (gap < closest)
                    closest = gap;
            end
        check(closest > 2.0 * TEST_TOLERANCE_V,
              $sformatf("error file: two units read within %.3e V of each other", closest));
    endtask

    // ==========================================================================
    // Codes
    // ==========================================================================
    // Port check of the code applied one edge before, output check of the
    // code applied three edges before (code register, TH register, phi1)
    // from its 17th phi2 end on. With DWA on, every 63 successive samples of
    // one code must use each unit exactly as often as the code asks.
    task automatic run_codes(input int codes [], input int hold, input bit rotate, input string label);
        int          applied [];
        int          count = 0;
        int          latest;
        int          port_code;
        int          end_code;
        int          previous_end = -1;
        int          run_length   = 0;
        int          window_code  = -1;
        int          window_fill  = 0;
        int          slot;
        int          msb_uses [63];
        int          lsb_uses [63];
        logic [62:0] window_msb [63];
        logic [62:0] window_lsb [63];
        bit          even;
        real         error_lsb;

        applied = new[codes.size() * hold];
        dwa_en = rotate;
        foreach (codes[k]) begin
            for (int h = 0; h < hold; h++) begin
                code = 12'(codes[k]);
                step();
                applied[count] = codes[k];
                latest = count;
                count++;

                // Ports
                if (latest >= 1) begin
                    port_code = applied[latest - 1];
                    check(known() && sel_p && sel_n && !raz && ready,
                          $sformatf("%s: code %0d: sel_p %b sel_n %b raz %b ready %b",
                                    label, port_code, sel_p, sel_n, raz, ready));
                    if (rotate)
                        check(ones(th_msb) == port_code / 64 && ones(th_lsb) == port_code % 64,
                              $sformatf("%s: code %0d: %0d MSB and %0d LSB units in use",
                                        label, port_code, ones(th_msb), ones(th_lsb)));
                    else
                        check(th_msb === thermometer(port_code / 64) && th_lsb === thermometer(port_code % 64),
                              $sformatf("%s: code %0d: th_msb %h th_lsb %h", label, port_code, th_msb, th_lsb));
                end

                // Use counts over the last 63 samples of one code
                if (rotate && latest >= 1) begin
                    if (port_code != window_code) begin
                        window_code = port_code;
                        window_fill = 0;
                        for (int i = 0; i < 63; i++) begin
                            msb_uses[i] = 0;
                            lsb_uses[i] = 0;
                        end
                    end
                    slot = window_fill % 63;
                    for (int i = 0; i < 63; i++) begin
                        if (window_fill >= 63) begin
                            msb_uses[i] -= window_msb[slot][i] === 1'b1;
                            lsb_uses[i] -= window_lsb[slot][i] === 1'b1;
                        end
                        msb_uses[i] += th_msb[i] === 1'b1;
                        lsb_uses[i] += th_lsb[i] === 1'b1;
                    end
                    window_msb[slot] = th_msb;
                    window_lsb[slot] = th_lsb;
                    window_fill++;
                    if (window_fill >= 63) begin
                        even = 1'b1;
                        foreach (msb_uses[i])
                            even &= msb_uses[i] == port_code / 64;
                        check(even, $sformatf("%s: code %0d: MSB uses over 63 samples differ, unit 0 %0d, unit 62 %0d",
                                              label, port_code, msb_uses[0], msb_uses[62]));
                        even = 1'b1;
                        foreach (lsb_uses[i])
                            even &= lsb_uses[i] == port_code % 64;
                        check(even, $sformatf("%s: code %0d: LSB uses over 63 samples differ, unit 0 %0d, unit 62 %0d",
                                              label, port_code, lsb_uses[0], lsb_uses[62]));
                    end
                end

                // Output
                if (latest >= 3) begin
                    end_code     = applied[latest - 3];
                    run_length   = end_code == previous_end ? run_length + 1 : 1;
                    previous_end = end_code;
                    if (run_length > SETTLE_CYCLES) begin
                        error_lsb = (vout() - end_code * LSB_V) / LSB_V;
                        check(error_lsb <= SETTLE_LSB && error_lsb >= -SETTLE_LSB,
                              $sformatf("%s: code %0d: output off by %.4f LSB at phi2 end %0d",
                                        label, end_code, error_lsb, run_length));
                    end
                end
            end
        end
    endtask

    // ==========================================================================
    // Test mode
    // ==========================================================================
    // Every unit of both sides and the baseline (unit 63), two cycles each,
    // with random codes and DWA requested throughout. RAZ in every phi1
    // leaves one capacitor's charge in each phi2 end.
    task automatic run_test_mode(input string label);
        int  sides [128 * 2];
        int  units [128 * 2];
        int  latest = -1;
        int  side;
        int  unit;
        real difference;

        dwa_en  = 1'b1;
        test_en = 1'b1;
        for (int s = 0; s < 2; s++) begin
            for (int u = 0; u <= 63; u++) begin
                for (int h = 0; h < 2; h++) begin
                    test_side = s[0];
                    test_unit = 6'(u);
                    code      = 12'($urandom(seed));
                    step();
                    latest++;
                    sides[latest] = s;
                    units[latest] = u;

                    if (latest >= 1) begin
                        side = sides[latest - 1];
                        unit = units[latest - 1];
                        check(th_msb === (unit == 63 ? 63'd0 : 63'd1 << unit) && th_lsb === '0,
                              $sformatf("%s: side %0d unit %0d: th_msb %h th_lsb %h", label, side, unit, th_msb, th_lsb));
                        check(sel_p === (side == 0) && sel_n === (side == 1) && raz === 1'b1,
                              $sformatf("%s: side %0d unit %0d: sel_p %b sel_n %b raz %b",
                                        label, side, unit, sel_p, sel_n, raz));
                    end

                    if (latest >= 3) begin
                        side    = sides[latest - 3];
                        unit    = units[latest - 3];
                        difference = vout() - unit_reading(side, unit);
                        check(difference <= TEST_TOLERANCE_V && difference >= -TEST_TOLERANCE_V,
                              $sformatf("%s: side %0d unit %0d: read %.9f mV, expected %.9f mV",
                                        label, side, unit, vout() * 1e3, unit_reading(side, unit) * 1e3));
                    end
                end
            end
        end

        // DWA was off, so the pointers start again at unit 0
        test_en = 1'b0;
        code    = {6'd37, 6'd21};
        repeat (2)
            step();
        check(th_msb === thermometer(37) && th_lsb === thermometer(21),
              $sformatf("%s: after test mode th_msb %h th_lsb %h, DWA should start at unit 0", label, th_msb, th_lsb));
    endtask

    // ==========================================================================
    // Wake-up
    // ==========================================================================
    // From the first CLKL edge after a release: two synchroniser edges, then
    // RAZ for 48 cycles, so RAZ falls at edge 50, and ready rises 16 edges
    // later. A phi2 end uses the RAZ registered two edges before it, so the
    // output is judged from edge 50 + 2 + 16 on.
    task automatic wake_up(input int code_value, input bit judge_output, input string label);
        int  raz_edge   = 0;
        int  ready_edge = 0;
        bit  steady     = 1'b1;
        real error_lsb;

        code   = 12'(code_value);
        dwa_en = 1'b1;
        for (int k = 1; k <= 90; k++) begin
            step();
            if (!known())
                steady = 1'b0;
            if (raz_edge == 0 && !raz)
                raz_edge = k;
            else if (raz_edge != 0 && raz)
                steady = 1'b0;
            if (ready_edge == 0 && ready)
                ready_edge = k;
            if (judge_output && k >= SYNC_EDGES + RAZ_CYCLES + 2 + SETTLE_CYCLES) begin
                error_lsb = (vout() - code_value * LSB_V) / LSB_V;
                check(error_lsb <= SETTLE_LSB && error_lsb >= -SETTLE_LSB,
                      $sformatf("%s: code %0d: output off by %.4f LSB at edge %0d", label, code_value, error_lsb, k));
            end
        end
        check(raz_edge == SYNC_EDGES + RAZ_CYCLES,
              $sformatf("%s: raz fell at edge %0d, expected %0d", label, raz_edge, SYNC_EDGES + RAZ_CYCLES));
        check(ready_edge - raz_edge == SETTLE_CYCLES,
              $sformatf("%s: ready %0d edges after raz, expected %0d", label, ready_edge - raz_edge, SETTLE_CYCLES));
        check(steady, $sformatf("%s: raz rose again or an output went unknown", label));
    endtask

    task automatic check_asleep(input string label);
        check(known() && th_msb === '0 && th_lsb === '0 && raz && !ready,
              $sformatf("%s: th_msb %h th_lsb %h raz %b ready %b", label, th_msb, th_lsb, raz, ready));
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    int directed [] = '{0, 4095, 0, 63, 64, 63, 4095, 64, 2047, 2048, 2047, 1, 4094, 4032, 4031, 0};
    int rotation [] = '{{6'd1, 6'd62}, {6'd5, 6'd17}, {6'd31, 6'd32}, {6'd32, 6'd31},
                         {6'd62, 6'd1}, {6'd40, 6'd63}, {6'd63, 6'd9}, {6'd0, 6'd44}};
    int randoms  [];

    initial begin
        $timeformat(-9, 0, " ns", 0);

        with_errors = $test$plusargs("errors=");
        randoms = new[RANDOM_CODES];
        foreach (randoms[k])
            randoms[k] = int'($urandom(seed) % 4096);

        // Reset with the clock running
        repeat (4)
            step();
        take_unit_errors();
        check_asleep("reset");
        rst_n = 1'b1;
        wake_up(2730, !with_errors, "reset");

        if (with_errors) begin
            // Distinct errors, read back against the requested unit and side
            check_distinct();
            run_test_mode("test mode, unit errors");
        end else begin
            run_codes(directed, HOLD, 1'b1, "directed, dwa on");
            run_codes(directed, HOLD, 1'b0, "directed, dwa off");
            run_codes(randoms, HOLD, 1'b1, "random, dwa on");
            run_codes(randoms, HOLD, 1'b0, "random, dwa off");
            run_codes(rotation, ROTATION_HOLD, 1'b1, "use counts");
            run_test_mode("test mode");

            // Clock stopped before stby, released with the clock stopped
            code = 12'd1365;
            repeat (4)
                step();
            #5000 stby = 1'b1;
            #100;
            check_asleep("stby after the clock stopped");
            #5000 stby = 1'b0;
            #100;
            check_asleep("stby released, clock still stopped");
            #5000;
            wake_up(1365, 1'b1, "clock stopped before stby");

            // Clock stopped after stby, released with the clock running
            code = 12'd3000;
            repeat (4)
                step();
            stby = 1'b1;
            #100;
            check_asleep("stby with the clock running");
            repeat (3)
                step();
            #5000;
            check_asleep("stby, clock stopped");
            repeat (3)
                step();
            stby = 1'b0;
            wake_up(3000, 1'b1, "clock stopped after stby");

            // Codes again after the last wake-up
            run_codes(directed, HOLD, 1'b1, "directed after standby");
        end

        $display("logic bench: %0d checks, %0d failed", checks, failures);
        $finish(0);
    end

endmodule
