// ------------------------------------------------------------------------------
// dwa_encoder.sv  -  thermometer encoder with DWA pointer
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dwa_encoder #(
    parameter int UNITS = 63
) (
    input  logic             clk,
    input  logic             clear,
    input  logic             advance,
    input  logic             dwa_en,
    input  logic [5:0]       count,
    output logic [UNITS-1:0] units
);

    logic [5:0]       pointer;
    logic [5:0]       start;
    logic [6:0]       sum;
    logic             wrap;
    logic [5:0]       next;
    logic [UNITS-1:0] below_start;
    logic [UNITS-1:0] below_next;

    // Next pointer, modulo UNITS
    assign start = dwa_en ? pointer : 6'd0;
    assign sum   = 7'(start) + 7'(count);
    assign wrap  = sum >= 7'(UNITS);
    assign next  = wrap ? 6'(sum - 7'(UNITS)) : 6'(sum);

    // Units start .. next-1, modulo UNITS
    // The selection is the span between two thermometer codes, inverted
    // when it wraps. count = UNITS wraps onto the same start and selects
    // every unit.
    always_comb begin
        for (int i = 0; i < UNITS; i++) begin
            below_start[i] = 6'(i) < start;
            below_next[i]  = 6'(i) < next;
        end
    end

    assign units = wrap ? (below_next | ~below_start)
                        : (below_next & ~below_start);

    // Pointer register
    always_ff @(posedge clk or posedge clear) begin
        if (clear)
            pointer <= '0;
        else if (!dwa_en)
            pointer <= '0;
        else if (advance)
            pointer <= next;
    end

endmodule
