// ------------------------------------------------------------------------------
// dac_model.sv  -  real-number model of the DAC core
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module dac_model (
    input  logic        clk,
    input  logic        stby,
    input  logic [62:0] th_msb,
    input  logic [62:0] th_lsb,
    input  logic        sel_p,
    input  logic        sel_n,
    input  logic        raz,
    output real         outp,
    output real         outn
);

    localparam int UNITS      = 63;
    localparam int SIDES      = 2;
    localparam int P          = 0;
    localparam int N          = 1;
    localparam int SCALARS    = 17;
    localparam int PARAMETERS = SCALARS + UNITS;

    // ==========================================================================
    // Parameters
    // ==========================================================================
    real vrefp;
    real vrefn;
    real vcm;
    real vcmi;
    real c_msb;
    real c_lsb;
    real c_term;
    real c_s;
    real c_p;
    real c_f;
    real c_top;
    real c_sum;
    real a_dc;
    real v_os;
    real sigma_unit;
    real sigma_s;
    real sigma_f;
    real lsb_shape [UNITS];

    // Capacitances of each side
    real msb_unit         [SIDES][UNITS];
    real lsb_unit         [SIDES][UNITS];
    real terminating_unit [SIDES];
    real segmentation     [SIDES];
    real feedback         [SIDES];
    real msb_total        [SIDES];
    real lsb_total        [SIDES];

    // Node voltages at the end of the last phi2
    real sum_previous [SIDES];
    real out_previous [SIDES];

    // State sampled in phi1
    logic [62:0] msb_sampled;
    logic [62:0] lsb_sampled;
    logic        select_sampled [SIDES];
    logic        raz_sampled;
    logic        phase_sampled;

    // Line tokens
    string tokens [8];
    int    token_count;

    // ==========================================================================
    // Text files
    // ==========================================================================
    // Icarus reads the string escape for a carriage return as a plain 'r',
    // so white space is matched by code.
    function automatic bit is_space(input byte character);
        return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    task automatic split_line(input string line);
        int start;
        token_count = 0;
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || is_space(line[i])) begin
                if (start >= 0 && token_count < 8) begin
                    tokens[token_count] = line.substr(start, i - 1);
                    token_count++;
                end else if (start >= 0) begin
                    token_count++;
                end
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    // [+-] digits [. digits] [e [+-] digits], or [+-] . digits [e [+-] digits]
    function automatic bit is_number(input string text);
        int  i;
        int  digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && is_digit(text[i])) begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && is_digit(text[i])) begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

    function automatic real number_of(input string text);
        real value;
        void'($sscanf(text, "%f", value));
        return value;
    endfunction

    // ==========================================================================
    // Parameter file
    // ==========================================================================
    function automatic string parameter_name(input int index);
        case (index)
            0:       return "vrefp";
            1:       return "vrefn";
            2:       return "vcm";
            3:       return "vcmi";
            4:       return "c_msb";
            5:       return "c_lsb";
            6:       return "c_term";
            7:       return "c_s";
            8:       return "c_p";
            9:       return "c_f";
            10:      return "c_top";
            11:      return "c_sum";
            12:      return "a_dc";
            13:      return "v_os";
            14:      return "sigma_unit";
            15:      return "sigma_s";
            16:      return "sigma_f";
            default: return $sformatf("lsb%0d", index - SCALARS);
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (parameter_name(i) == name)
                return i;
        return -1;
    endfunction

    // 1 must be positive, 0 must not be negative, -1 any sign
    function automatic int parameter_sign(input int index);
        case (index)
            0, 1, 2, 3, 4, 5, 6, 7, 9, 12: return 1;
            13:                            return -1;
            8, 10, 11, 14, 15, 16:         return 0;
            default:                       return 1;
        endcase
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number;
        int    next;
        int    index;
        string line;
        string first;
        real   value;
        real   values [PARAMETERS];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the parameter file", path);

        line_number = 0;
        next = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_line(line);
            first = tokens[0];
            if (token_count == 0 || first[0] == "#")
                continue;
            if (token_count != 2)
                $fatal(1, "%s, line %0d: 'name value' expected, %0d fields found", path, line_number, token_count);
            index = parameter_index(tokens[0]);
            if (index < 0)
                $fatal(1, "%s, line %0d: unknown parameter '%s'", path, line_number, tokens[0]);
            if (index < next)
                $fatal(1, "%s, line %0d: '%s' repeated", path, line_number, tokens[0]);
            if (index > next)
                $fatal(1, "%s, line %0d: '%s' found, '%s' expected", path, line_number, tokens[0],
                       parameter_name(next));
            if (!is_number(tokens[1]))
                $fatal(1, "%s, line %0d: garbled value '%s' of %s", path, line_number, tokens[1], tokens[0]);
            value = number_of(tokens[1]);
            if (value != value || value - value != 0.0)
                $fatal(1, "%s, line %0d: %s is not finite", path, line_number, tokens[0]);
            if (parameter_sign(index) > 0 && !(value > 0.0))
                $fatal(1, "%s, line %0d: %s must be positive, %s given", path, line_number, tokens[0], tokens[1]);
            if (parameter_sign(index) == 0 && value < 0.0)
                $fatal(1, "%s, line %0d: %s must not be negative, %s given", path, line_number, tokens[0], tokens[1]);
            values[index] = value;
            next++;
        end
        $fclose(file);
        if (next < PARAMETERS)
            $fatal(1, "%s, line %0d: file ends before '%s'", path, line_number + 1, parameter_name(next));

        vrefp      = values[0];
        vrefn      = values[1];
        vcm        = values[2];
        vcmi       = values[3];
        c_msb      = values[4];
        c_lsb      = values[5];
        c_term     = values[6];
        c_s        = values[7];
        c_p        = values[8];
        c_f        = values[9];
        c_top      = values[10];
        c_sum      = values[11];
        a_dc       = values[12];
        v_os       = values[13];
        sigma_unit = values[14];
        sigma_s    = values[15];
        sigma_f    = values[16];
        for (int j = 0; j < UNITS; j++)
            lsb_shape[j] = values[SCALARS + j];
    endtask

    // ==========================================================================
    // Element errors
    // ==========================================================================
    // splitmix64 and a Box-Muller normal, written out so that the same seed
    // draws the same numbers in Icarus and in Verilator. Each normal takes
    // two uniforms and keeps the cosine branch only.
    logic [63:0] random_state;

    function automatic logic [63:0] next_random();
        logic [63:0] mixed;
        random_state = random_state + 64'h9E3779B97F4A7C15;
        mixed = random_state;
        mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
        mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
        return mixed ^ (mixed >> 31);
    endfunction

    // top 53 bits, in (0, 1]
    function automatic real uniform();
        logic [52:0] bits;
        bits = 53'(next_random() >> 11);
        return (real'(bits[52:32]) * 4294967296.0 + real'(bits[31:0]) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle  = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    task automatic set_nominal();
        for (int side = 0; side < SIDES; side++) begin
            for (int i = 0; i < UNITS; i++) begin
                msb_unit[side][i] = c_msb;
                lsb_unit[side][i] = c_lsb * lsb_shape[i];
            end
            terminating_unit[side] = c_term;
            segmentation[side]     = c_s;
            feedback[side]         = c_f;
        end
    endtask

    // Draw order: P side MSB 0..62, LSB 0..62, terminating unit, Cs, Cf,
    // then the N side in the same order.
    task automatic draw_errors(input int seed, input real unit_sigma, input real segment_sigma,
                               input real feedback_sigma);
        random_state = 64'(seed);
        for (int side = 0; side < SIDES; side++) begin
            for (int i = 0; i < UNITS; i++)
                msb_unit[side][i] = c_msb * (1.0 + unit_sigma * normal());
            for (int j = 0; j < UNITS; j++)
                lsb_unit[side][j] = c_lsb * lsb_shape[j] * (1.0 + unit_sigma * normal());
            terminating_unit[side] = c_term * (1.0 + unit_sigma * normal());
            segmentation[side]     = c_s * (1.0 + segment_sigma * normal());
            feedback[side]         = c_f * (1.0 + feedback_sigma * normal());
        end
    endtask

    function automatic string unit_name(input int side, input int index);
        return $sformatf("%s%0d", side == P ? "p" : "n", index);
    endfunction

    // The file holds the MSB unit errors as the test-mode extractor prints
    // them, each relative to its own side's mean, for example 'p5 = +0.5012 %'.
    // Lines starting with '#' are comments.
    task automatic read_errors(input string path);
        int    file;
        int    line_number;
        int    next;
        int    side;
        int    index;
        string line;
        string first;
        string expected;
        real   percent;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: cannot open the error file", path);

        line_number = 0;
        next = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            split_line(line);
            first = tokens[0];
            if (token_count > 0 && first[0] == "#")
                continue;
            if (next == SIDES * UNITS) begin
                if (token_count == 3 && tokens[0] == "error_pct" && tokens[1] == "=" && is_number(tokens[2])) begin
                    next++;
                    continue;
                end
                $fatal(1, "%s, line %0d: text after the last unit", path, line_number);
            end
            if (next > SIDES * UNITS)
                $fatal(1, "%s, line %0d: text after the error_pct line", path, line_number);

            side     = next / UNITS;
            index    = next % UNITS;
            expected = unit_name(side, index);
            if (token_count != 4 || tokens[1] != "=" || tokens[3] != "%" || !is_number(tokens[2]))
                $fatal(1, "%s, line %0d: garbled line, '%s = ERROR %%' expected", path, line_number, expected);
            if (tokens[0] != expected)
                $fatal(1, "%s, line %0d: unit '%s' found, '%s' expected", path, line_number, tokens[0], expected);
            percent = number_of(tokens[2]);
            if (!(percent > -100.0) || percent - percent != 0.0)
                $fatal(1, "%s, line %0d: error %s %% of %s is out of range", path, line_number, tokens[2], expected);
            msb_unit[side][index] = c_msb * (1.0 + percent / 100.0);
            next++;
        end
        $fclose(file);
        if (next < SIDES * UNITS)
            $fatal(1, "%s, line %0d: file ends before '%s'", path, line_number + 1,
                   unit_name(next / UNITS, next % UNITS));
    endtask

    task automatic write_elements(input string path);
        int file;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "%s: cannot write the element file", path);
        for (int side = 0; side < SIDES; side++) begin
            for (int i = 0; i < UNITS; i++)
                $fwrite(file, "%s_msb%0d %.17e\n", side == P ? "p" : "n", i, msb_unit[side][i]);
            for (int j = 0; j < UNITS; j++)
                $fwrite(file, "%s_lsb%0d %.17e\n", side == P ? "p" : "n", j, lsb_unit[side][j]);
            $fwrite(file, "%s_term %.17e\n", side == P ? "p" : "n", terminating_unit[side]);
            $fwrite(file, "%s_cs %.17e\n", side == P ? "p" : "n", segmentation[side]);
            $fwrite(file, "%s_cf %.17e\n", side == P ? "p" : "n", feedback[side]);
        end
        $fclose(file);
    endtask

    // ==========================================================================
    // Charge equations
    // ==========================================================================
    // Gallin-Martel et al., "Design of High Dynamic Range Digital to Analog
    // Converters for the Calibration of the CALICE Si-W Ecal readout
    // electronics", section II.B, with unipolar coding. b is the bottom-plate
    // voltage of a unit in phi1 and primes mark the last phi2. Cf's held
    // charge is the DCT filter, so no filter is written on top.

    function automatic real bottom_plate(input int side, input logic unit_selected);
        if (unit_selected && select_sampled[side])
            return side == P ? vrefp : vrefn;
        return vcm;
    endfunction

    // Bridge node, isolated in phi2:
    //   sum_j C_Lj (V_BR - V_OUT) + C_T (V_BR - V_OUT) + Cs (V_BR - V_SUM) + Cp V_BR
    //     = sum_j C_Lj (VCMI - b_Lj) + C_T (VCMI - VCM) + Cp VCMI
    // as V_BR = constant + per_out V_OUT + per_sum V_SUM
    task automatic bridge_node(input int side, output real constant, output real per_out, output real per_sum);
        real lsb_array;
        real charge;
        real node;
        lsb_array = lsb_total[side] + terminating_unit[side];
        charge = terminating_unit[side] * (vcmi - vcm) + c_p * vcmi;
        for (int j = 0; j < UNITS; j++)
            charge += lsb_unit[side][j] * (vcmi - bottom_plate(side, lsb_sampled[j]));
        node     = lsb_array + segmentation[side] + c_p;
        constant = charge / node;
        per_out  = lsb_array / node;
        per_sum  = segmentation[side] / node;
    endtask

    // Top and summing node, joined in phi2:
    //   sum_i C_Mi (V_SUM - V_OUT) + Cs (V_SUM - V_BR) + Cf (V_SUM - V_OUT) + (Cq_top + Cq_sum) V_SUM
    //     = sum_i C_Mi (VCMI - b_Mi) + Cq_top VCMI + Cf (V_SUM' - V_OUT') + Cq_sum V_SUM'
    // with V_BR from the bridge node, as V_SUM = constant + per_out V_OUT
    task automatic top_node(input int side, input real bridge_constant, input real bridge_per_out,
                            input real bridge_per_sum, output real constant, output real per_out);
        real charge;
        real on_sum;
        real on_out;
        charge = c_top * vcmi
               + feedback[side] * (sum_previous[side] - out_previous[side])
               + c_sum * sum_previous[side];
        for (int i = 0; i < UNITS; i++)
            charge += msb_unit[side][i] * (vcmi - bottom_plate(side, msb_sampled[i]));
        on_sum   = msb_total[side] + segmentation[side] * (1.0 - bridge_per_sum) + feedback[side] + c_top + c_sum;
        on_out   = msb_total[side] + feedback[side] + segmentation[side] * bridge_per_out;
        constant = (charge + segmentation[side] * bridge_constant) / on_sum;
        per_out  = on_out / on_sum;
    endtask

    // OTA:
    //   V_OUTP - V_OUTN = -A (V_SUMP - V_SUMN - V_OS),  (V_OUTP + V_OUTN) / 2 = VCM
    // with V_SUM = constant + per_out V_OUT on each side
    task automatic ota_solve(input real constant_p, input real per_out_p, input real constant_n,
                             input real per_out_n, output real out_p, output real out_n);
        real differential;
        differential = -a_dc * (constant_p - constant_n + vcm * (per_out_p - per_out_n) - v_os)
                     / (1.0 + a_dc * (per_out_p + per_out_n) / 2.0);
        out_p = vcm + differential / 2.0;
        out_n = vcm - differential / 2.0;
    endtask

    // RAZ: Cf loses its differential charge
    //   V_OUTP' = V_OUTN' = VCM,  V_SUMP' = V_SUMN' = (V_SUMP' + V_SUMN') / 2
    task automatic reset_feedback();
        real sum_mean;
        sum_mean        = (sum_previous[P] + sum_previous[N]) / 2.0;
        sum_previous[P] = sum_mean;
        sum_previous[N] = sum_mean;
        out_previous[P] = vcm;
        out_previous[N] = vcm;
    endtask

    task automatic finish_phase();
        real bridge_constant;
        real bridge_per_out;
        real bridge_per_sum;
        real constant;
        real per_out;
        real sum_constant [SIDES];
        real sum_per_out  [SIDES];
        real out          [SIDES];
        real out_p;
        real out_n;

        if (raz_sampled)
            reset_feedback();

        // Icarus 13 writes a task output aimed at an element of an automatic
        // array into the wrong element, or crashes, so outputs go through
        // scalars.
        for (int side = 0; side < SIDES; side++) begin
            bridge_node(side, bridge_constant, bridge_per_out, bridge_per_sum);
            top_node(side, bridge_constant, bridge_per_out, bridge_per_sum, constant, per_out);
            sum_constant[side] = constant;
            sum_per_out[side]  = per_out;
        end
        ota_solve(sum_constant[P], sum_per_out[P], sum_constant[N], sum_per_out[N], out_p, out_n);
        out[P] = out_p;
        out[N] = out_n;

        for (int side = 0; side < SIDES; side++) begin
            out_previous[side] = out[side];
            sum_previous[side] = sum_constant[side] + sum_per_out[side] * out[side];
        end
        outp = out[P];
        outn = out[N];
    endtask

    task automatic enter_standby();
        for (int side = 0; side < SIDES; side++) begin
            out_previous[side] = vcm;
            sum_previous[side] = vcm;
        end
        outp = vcm;
        outn = vcm;
    endtask

    // ==========================================================================
    // Set-up
    // ==========================================================================
    // sigma_unit in the parameter file is the kit's MIM matching: the
    // sky130_fd_pr__cap_mim_m3_1 model gives carea x (1 + AGAUSS x sw_mm_cmim
    // / sqrt(wc x lc)) with sw_mm_cmim = 4.7e-3 and wc = w + 0.15 um at tt,
    // so a 5 x 5 um unit has a sigma of 4.7e-3 / 5.15 = 0.091 %. +sigma
    // replaces it and scales the sigmas of Cs and Cf by the same factor,
    // which keeps their Pelgrom area scaling.
    initial begin
        string parameter_path;
        string error_path;
        string element_path;
        int    seed;
        real   sigma;
        real   scale;

        if (!$value$plusargs("params=%s", parameter_path))
            $fatal(1, "dac_model: +params=FILE is required");
        read_parameters(parameter_path);

        set_nominal();
        if ($value$plusargs("errors=%s", error_path)) begin
            if ($test$plusargs("seed=") || $test$plusargs("sigma="))
                $fatal(1, "dac_model: +errors cannot be combined with +seed or +sigma");
            read_errors(error_path);
        end else if ($value$plusargs("seed=%d", seed)) begin
            if (seed < 1)
                $fatal(1, "dac_model: +seed must be 1 or more, %0d given", seed);
            scale = 1.0;
            if ($value$plusargs("sigma=%f", sigma)) begin
                if (!(sigma >= 0.0))
                    $fatal(1, "dac_model: +sigma must not be negative");
                if (!(sigma_unit > 0.0))
                    $fatal(1, "%s: sigma_unit is 0, so +sigma cannot scale sigma_s and sigma_f", parameter_path);
                scale = sigma / sigma_unit;
            end
            draw_errors(seed, sigma_unit * scale, sigma_s * scale, sigma_f * scale);
        end else if ($test$plusargs("sigma=")) begin
            $fatal(1, "dac_model: +sigma needs +seed");
        end

        for (int side = 0; side < SIDES; side++) begin
            msb_total[side] = 0.0;
            lsb_total[side] = 0.0;
            for (int i = 0; i < UNITS; i++) begin
                msb_total[side] += msb_unit[side][i];
                lsb_total[side] += lsb_unit[side][i];
            end
        end

        if ($value$plusargs("elements=%s", element_path))
            write_elements(element_path);

        // time zero as after a RAZ
        for (int side = 0; side < SIDES; side++) begin
            out_previous[side] = vcm;
            sum_previous[side] = vcmi;
        end
        outp = vcm;
        outn = vcm;
        if (stby)
            enter_standby();
    end

    // ==========================================================================
    // Phases
    // ==========================================================================
    // The rising edge of clk ends phi2 and starts phi1. The phase that ends
    // is solved from the phi1 state sampled at the edge before, then the new
    // phi1 state is sampled. The logic changes TH, SEL and RAZ only at the
    // start of phi2, so the sample is stable through the whole of phi1.
    // phase_sampled starts unknown in Icarus and low in Verilator, and
    // either way the first edge only samples.
    always @(posedge clk or posedge stby) begin
        if (stby) begin
            enter_standby();
            phase_sampled <= 1'b0;
        end else begin
            if (phase_sampled)
                finish_phase();
            msb_sampled       <= th_msb;
            lsb_sampled       <= th_lsb;
            select_sampled[P] <= sel_p;
            select_sampled[N] <= sel_n;
            raz_sampled       <= raz;
            phase_sampled     <= 1'b1;
        end
    end

endmodule
