// ------------------------------------------------------------------------------
// model_bench.sv  -  logic and model over all codes, or a schedule
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_bench;

    localparam int  CODES   = 4096;
    localparam int  HOLD    = 80;
    localparam int  SKIP    = 16;
    localparam int  AVERAGE = 64;
    localparam real HALF_CYCLE_NS = 250.0;

    // A code reaches the array two CLKL edges after it is applied: the code
    // register, then the TH register.
    localparam int LATENCY = 2;

    // Clock and CLKL
    logic clk;
    logic clkl;

    initial clk = 1'b0;
    always #(HALF_CYCLE_NS) clk = ~clk;
    assign clkl = ~clk;

    // Logic
    logic        rst_n;
    logic [11:0] code;
    logic        dwa_en;
    logic        stby;
    logic [62:0] logic_msb;
    logic [62:0] logic_lsb;
    logic        logic_sel_p;
    logic        logic_sel_n;
    logic        logic_raz;
    logic        ready;

    dac_logic logic_block (
        .clk       (clkl),
        .rst_n     (rst_n),
        .code      (code),
        .dwa_en    (dwa_en),
        .test_en   (1'b0),
        .test_side (1'b0),
        .test_unit (6'd63),
        .stby      (stby),
        .th_msb    (logic_msb),
        .th_lsb    (logic_lsb),
        .sel_p     (logic_sel_p),
        .sel_n     (logic_sel_n),
        .raz       (logic_raz),
        .ready     (ready)
    );

    // Model, driven by the logic or by the schedule
    logic        scheduled;
    logic [62:0] schedule_msb;
    logic [62:0] schedule_lsb;
    logic        schedule_raz;
    real         outp;
    real         outn;

    dac_model model (
        .clk    (clk),
        .stby   (stby),
        .th_msb (scheduled ? schedule_msb : logic_msb),
        .th_lsb (scheduled ? schedule_lsb : logic_lsb),
        .sel_p  (scheduled ? 1'b1 : logic_sel_p),
        .sel_n  (scheduled ? 1'b1 : logic_sel_n),
        .raz    (scheduled ? schedule_raz : logic_raz),
        .outp   (outp),
        .outn   (outn)
    );

    // ==========================================================================
    // Helpers
    // ==========================================================================
    // 12-bit bit reversal of the visit index, so successive codes differ by
    // 2048, 1024, 3072 and so on
    function automatic logic [11:0] visit_code(input logic [11:0] visit);
        return {<<{visit}};
    endfunction

    // Units 0 .. count-1
    function automatic logic [62:0] thermometer(input int count);
        logic [62:0] units;
        for (int i = 0; i < 63; i++)
            units[i] = i < count;
        return units;
    endfunction

    // Lines are split here, because $sscanf in Verilator returns -1 whenever
    // the line runs out before the format.
    string fields [4];
    int    field_count;

    task automatic split_line(input string line);
        int start;
        field_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) begin
                if (start >= 0 && field_count < 4)
                    fields[field_count] = line.substr(start, i - 1);
                if (start >= 0)
                    field_count++;
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    function automatic bit is_whole(input string text);
        if (text.len() == 0)
            return 1'b0;
        for (int i = 0; i < text.len(); i++)
            if (text[i] < "0" || text[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    // ==========================================================================
    // INL: every code, 80 cycles each
    // ==========================================================================
    task automatic run_inl(input string path);
        int          file;
        logic [11:0] visit;
        int          offset;
        int          last_edge;
        int          dwa;
        real         sum;

        if (!$value$plusargs("dwa=%d", dwa) || (dwa != 0 && dwa != 1))
            $fatal(1, "model_bench: +dwa=0 or +dwa=1 is required in INL mode");
        dwa_en = dwa[0];

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "%s: cannot write the INL file", path);

        // reset, then the wake-up count
        rst_n = 1'b0;
        code  = '0;
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        do
            @(posedge clk);
        while (!ready);

        // Edge 0 applies the first code. Code v is applied at edge 80 v, its
        // TH is sampled from edge 80 v + LATENCY, and the phi2 ends that it
        // gives are edges 80 v + LATENCY + 1 to 80 v + LATENCY + 80.
        last_edge = HOLD * (CODES - 1) + LATENCY + SKIP + AVERAGE;
        sum = 0.0;
        for (int edge_index = 0; edge_index <= last_edge; edge_index++) begin
            if (edge_index % HOLD == 0 && edge_index / HOLD < CODES)
                code = visit_code(12'(edge_index / HOLD));
            @(negedge clk);
            offset = edge_index - (LATENCY + 1 + SKIP);
            if (offset >= 0 && offset % HOLD < AVERAGE) begin
                visit = 12'(offset / HOLD);
                sum += outp - outn;
                if (offset % HOLD == AVERAGE - 1) begin
                    $fwrite(file, "%0d %.17e\n", visit_code(visit), sum / AVERAGE);
                    sum = 0.0;
                end
            end
            @(posedge clk);
        end
        $fclose(file);
    endtask

    // ==========================================================================
    // Schedule: plain thermometer codes from a file, every phi2 end written
    // ==========================================================================
    task automatic run_schedule(input string path, input string out_path);
        int    file;
        int    out_file;
        int    line_number;
        int    rows;
        int    cycles [$];
        int    codes  [$];
        int    razes  [$];
        string line;
        string first;

        // read the whole file first, so that a bad line stops the run early
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the schedule", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_line(line);
            first = fields[0];
            if (field_count == 0 || first[0] == "#")
                continue;
            if (field_count != 3 || !is_whole(fields[0]) || !is_whole(fields[1]) || !is_whole(fields[2]))
                $fatal(1, "%s, line %0d: 'cycles code raz' expected", path, line_number);
            cycles.push_back(fields[0].atoi());
            codes.push_back(fields[1].atoi());
            razes.push_back(fields[2].atoi());
            if (cycles[$] < 1 || fields[0].len() > 9)
                $fatal(1, "%s, line %0d: cycles must be 1 or more", path, line_number);
            if (codes[$] >= CODES || fields[1].len() > 4)
                $fatal(1, "%s, line %0d: code must be 0 to %0d", path, line_number, CODES - 1);
            if (razes[$] > 1 || fields[2].len() > 1)
                $fatal(1, "%s, line %0d: raz must be 0 or 1", path, line_number);
        end
        $fclose(file);
        if (cycles.size() == 0)
            $fatal(1, "%s, line %0d: the schedule holds no cycle", path, line_number + 1);

        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "%s: cannot write the output file", out_path);

        // Inputs change at the falling edge of clk, as the logic's do, and
        // each phi2 end is read at the next falling edge.
        rows = 0;
        foreach (cycles[row]) begin
            for (int cycle = 0; cycle < cycles[row]; cycle++) begin
                schedule_msb = thermometer(codes[row] / 64);
                schedule_lsb = thermometer(codes[row] % 64);
                schedule_raz = razes[row][0];
                @(posedge clk);
                @(negedge clk);
                if (rows > 0)
                    $fwrite(out_file, "%.17e\n", outp - outn);
                rows++;
            end
        end
        @(posedge clk);
        @(negedge clk);
        $fwrite(out_file, "%.17e\n", outp - outn);
        $fclose(out_file);
    endtask

    // ==========================================================================
    // Mode
    // ==========================================================================
    initial begin
        string inl_path;
        string schedule_path;
        string out_path;
        bit    inl_mode;
        bit    schedule_mode;

        stby   = 1'b0;
        rst_n  = 1'b0;
        code   = '0;
        dwa_en = 1'b0;
        schedule_msb = '0;
        schedule_lsb = '0;
        schedule_raz = 1'b0;

        inl_mode      = $value$plusargs("inl=%s", inl_path);
        schedule_mode = $value$plusargs("schedule=%s", schedule_path);
        scheduled     = schedule_mode;
        if (inl_mode == schedule_mode)
            $fatal(1, "model_bench: give +inl=FILE or +schedule=FILE +out=FILE");

        if (inl_mode) begin
            run_inl(inl_path);
        end else begin
            if (!$value$plusargs("out=%s", out_path))
                $fatal(1, "model_bench: +schedule needs +out=FILE");
            run_schedule(schedule_path, out_path);
        end
        $finish;
    end

endmodule
