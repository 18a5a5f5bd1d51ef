// ------------------------------------------------------------------------------
// dac_logic.sv  -  code registers, DWA, test mode and wake-up
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [11:0] code,
    input  logic        dwa_en,
    input  logic        test_en,
    input  logic        test_side,
    input  logic [5:0]  test_unit,
    input  logic        stby,
    output logic [62:0] th_msb,
    output logic [62:0] th_lsb,
    output logic        sel_p,
    output logic        sel_n,
    output logic        raz,
    output logic        ready
);

    localparam int RAZ_CYCLES   = 48;
    localparam int VALID_CYCLES = 16;
    localparam int WAKE_LAST    = RAZ_CYCLES + VALID_CYCLES - 1;

    // Reset and standby
    // Both force every register into its wake-up state at once, even with
    // the clock stopped. The release of stby reaches the rest of the logic
    // through two flip-flops (hold). While hold is high every register other
    // than the input registers loads its own reset value, so sleep may fall
    // at any phase of clk without a recovery hazard.
    logic       sleep;
    logic [1:0] release_sync;
    logic       hold;

    // sleep is driven from always_comb, which runs once at time zero after
    // every always_ff has started, so a reset held low from time zero is
    // still seen as an edge in simulation.
    always_comb sleep = stby | ~rst_n;

    assign hold = release_sync[1];

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            release_sync <= 2'b11;
        else
            release_sync <= {release_sync[0], 1'b0};
    end

    // Wake-up counter
    logic [5:0] wake;

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep)
            wake <= '0;
        else if (hold)
            wake <= '0;
        else if (wake != 6'(WAKE_LAST))
            wake <= wake + 6'd1;
    end

    // Input registers
    logic [5:0] msb_count;
    logic [5:0] lsb_count;
    logic       dwa_q;
    logic       test_q;
    logic       side_q;
    logic [5:0] unit_q;

    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) begin
            msb_count <= '0;
            lsb_count <= '0;
            dwa_q     <= 1'b0;
            test_q    <= 1'b0;
            side_q    <= 1'b0;
            unit_q    <= 6'd63;
        end else begin
            msb_count <= code[11:6];
            lsb_count <= code[5:0];
            dwa_q     <= dwa_en;
            test_q    <= test_en;
            side_q    <= test_side;
            unit_q    <= test_unit;
        end
    end

    // Thermometer encoders
    logic [62:0] msb_units;
    logic [62:0] lsb_units;
    logic        dwa_on;

    assign dwa_on = dwa_q & ~test_q;

    dwa_encoder #(.UNITS(63)) msb_encoder (
        .clk     (clk),
        .clear   (sleep),
        .advance (~hold),
        .dwa_en  (dwa_on),
        .count   (msb_count),
        .units   (msb_units)
    );

    dwa_encoder #(.UNITS(63)) lsb_encoder (
        .clk     (clk),
        .clear   (sleep),
        .advance (~hold),
        .dwa_en  (dwa_on),
        .count   (lsb_count),
        .units   (lsb_units)
    );

    // Test-mode unit select, none for 63
    logic [62:0] test_units;

    always_comb begin
        for (int i = 0; i < 63; i++)
            test_units[i] = unit_q == 6'(i);
    end

    // Output registers
    always_ff @(posedge clk or posedge sleep) begin
        if (sleep) begin
            th_msb <= '0;
            th_lsb <= '0;
            sel_p  <= 1'b1;
            sel_n  <= 1'b1;
            raz    <= 1'b1;
            ready  <= 1'b0;
        end else if (hold) begin
            th_msb <= '0;
            th_lsb <= '0;
            sel_p  <= 1'b1;
            sel_n  <= 1'b1;
            raz    <= 1'b1;
            ready  <= 1'b0;
        end else begin
            th_msb <= test_q ? test_units : msb_units;
            th_lsb <= test_q ? '0 : lsb_units;
            sel_p  <= ~test_q | ~side_q;
            sel_n  <= ~test_q | side_q;
            raz    <= test_q | (wake < 6'(RAZ_CYCLES - 1));
            ready  <= wake == 6'(WAKE_LAST);
        end
    end

endmodule
