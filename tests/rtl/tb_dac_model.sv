// ------------------------------------------------------------------------------
// tb_dac_model.sv  -  Icarus bench of the model's standby
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module tb_dac_model;

    logic        clk;
    logic        stby;
    logic [62:0] th_msb;
    logic [62:0] th_lsb;
    logic        sel_p;
    logic        sel_n;
    logic        raz;
    real         outp;
    real         outn;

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

    initial clk = 1'b0;
    always #250 clk = ~clk;

    task automatic report(input string label);
        $display("%s %.17e %.17e", label, outp, outn);
    endtask

    // Full scale for three cycles, standby raised in the middle of a phase,
    // then two cycles after its release. One line a phi2 end or event.
    initial begin
        stby   = 1'b0;
        sel_p  = 1'b1;
        sel_n  = 1'b1;
        raz    = 1'b0;
        th_msb = '1;
        th_lsb = '1;
        repeat (4) begin
            @(posedge clk);
            @(negedge clk);
            report("run");
        end
        #100 stby = 1'b1;
        #1 report("standby");
        repeat (3) @(posedge clk);
        @(negedge clk);
        report("standby");
        stby = 1'b0;
        repeat (3) begin
            @(posedge clk);
            @(negedge clk);
            report("released");
        end
        $finish;
    end

endmodule
