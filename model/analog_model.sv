// Real-number model of the analog part

`timescale 1ns / 1ps
`default_nettype none

module analog_model #(
    parameter string PARAMS_PLUSARG = "model_params"
) (
    input  real        vin,
    input  logic [9:0] code,
    input  logic       track,
    input  logic       az_out,
    input  logic       az_dump,
    input  logic       strobe,
    output logic       comp_q,
    output logic       comp_done
);

    localparam real BOLTZMANN = 1.380649e-23;
    localparam int  NORMAL_SCALE = 1_000_000;

    // Time the comparator as the circuit does
    // q follows the latch's decision and leads done by 0.8 ns.
    localparam realtime DECIDE_DELAY = 1.0;
    localparam realtime DONE_DELAY = 0.8;
    localparam realtime RELEASE_DELAY = 1.0;

    localparam int PARAM_COUNT = 29;

    string param_names [0:PARAM_COUNT-1] = '{
        "r_half", "i_off", "c_hold", "c_share", "temp_c",
        "comparator_noise", "comparator_offset", "ladder_zero",
        "weight_bit9", "weight_bit8", "weight_bit7", "weight_bit6", "weight_bit5",
        "weight_bit4", "weight_bit3", "weight_bit2", "weight_bit1", "weight_bit0",
        "residue_bit9", "residue_bit8", "residue_bit7", "residue_bit6", "residue_bit5",
        "residue_bit4", "residue_bit3", "residue_bit2", "residue_bit1", "residue_bit0",
        "ladder_terminal"
    };
    real param_values [0:PARAM_COUNT-1];
    bit  param_given [0:PARAM_COUNT-1];

    real r_half;
    real i_off;
    real c_hold;
    real c_share;
    real temp_c;
    // comparator_noise is an estimate from a .noise run, which leaves out
    // the clocked latch.
    real comparator_noise;
    real comparator_offset;
    real ladder_zero;
    // OUT moves with the ladder current through the OTA's finite gain, and
    // every arm switched to it passes a share of that move.
    real ladder_terminal;
    real weight [0:9];
    real residue [0:9];

    int  seed;
    real v_hold;
    real v_half;
    real i_in;
    real i_out;
    real i_error;
    int  trial_bit;
    bit  strobe_was_low;

    // Draw from N(0, sigma)
    function automatic real normal(input real sigma);
        normal = sigma * $dist_normal(seed, 0, NORMAL_SCALE) / NORMAL_SCALE;
    endfunction

    // Read the parameter file
    task automatic read_params;
        string file_name;
        string line;
        string name;
        string extra;
        real value;
        int fd;
        int line_number;
        int fields;
        int hash;
        bit known;

        if (!$value$plusargs({PARAMS_PLUSARG, "=%s"}, file_name))
            $fatal(1, "analog_model: no +%s=FILE given", PARAMS_PLUSARG);
        fd = $fopen(file_name, "r");
        if (fd == 0)
            $fatal(1, "analog_model: cannot open %s", file_name);

        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;

            // Cut the comment
            hash = -1;
            for (int i = 0; i < line.len(); i++) begin
                if (hash < 0 && line[i] == "#")
                    hash = i;
            end
            if (hash == 0)
                line = "";
            else if (hash > 0)
                line = line.substr(0, hash - 1);

            // Parse one name and one number
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "analog_model: %s line %0d not read: %s", file_name, line_number, line);

            known = 0;
            for (int i = 0; i < PARAM_COUNT; i++) begin
                if (name == param_names[i]) begin
                    if (param_given[i])
                        $fatal(1, "analog_model: %s line %0d repeats %s", file_name, line_number, name);
                    param_values[i] = value;
                    param_given[i] = 1;
                    known = 1;
                end
            end
            if (!known)
                $fatal(1, "analog_model: %s line %0d has unknown name %s", file_name, line_number, name);
        end
        $fclose(fd);

        for (int i = 0; i < PARAM_COUNT; i++) begin
            if (!param_given[i])
                $fatal(1, "analog_model: %s lacks %s", file_name, param_names[i]);
        end

        r_half = param_values[0];
        i_off = param_values[1];
        c_hold = param_values[2];
        c_share = param_values[3];
        temp_c = param_values[4];
        comparator_noise = param_values[5];
        comparator_offset = param_values[6];
        ladder_zero = param_values[7];
        for (int b = 0; b < 10; b++) begin
            weight[b] = param_values[17 - b];
            residue[b] = param_values[27 - b];
        end
        ladder_terminal = param_values[28];

        if (r_half <= 0.0 || c_hold <= 0.0 || c_share < 0.0 || temp_c < -273.15 || comparator_noise < 0.0)
            $fatal(1, "analog_model: %s gives a value out of range", file_name);
        $display("analog_model: parameters from %s", file_name);
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "analog_model: no +seed=N given");
        read_params();
        v_hold = 0.0;
        v_half = 0.0;
        i_in = 0.0;
        trial_bit = 9;
        strobe_was_low = 0;
        comp_q = 1'b0;
        comp_done = 1'b0;
    end

    // Sum the ladder's output current
    function automatic real ladder_current(input logic [9:0] value);
        ladder_current = ladder_zero + ladder_terminal * $countones(value) * value / 1023.0;
        for (int b = 0; b < 10; b++) begin
            if (value[b])
                ladder_current += weight[b];
        end
    endfunction

    // Hold and share at the end of track
    // The trial bit is counted from the hold, which always precedes the MSB
    // decision, so the count does not depend on the code the SAR drives.
    always @(negedge track) begin
        if (track === 1'b0) begin
            v_hold = vin + normal($sqrt(BOLTZMANN * (temp_c + 273.15) / c_hold));
            v_half = v_hold * c_hold / (c_hold + c_share)
                   + normal($sqrt(BOLTZMANN * (temp_c + 273.15) / (c_hold + c_share)));
            i_in = v_half / r_half;
            trial_bit = 9;
        end
    end

    // Decide at the end of each integration
    // Only a rise from a known low counts, so the step from an unknown
    // strobe at start-up gives no decision.
    always @(strobe) begin
        if (strobe === 1'b0) begin
            strobe_was_low = 1;
            comp_done <= #(RELEASE_DELAY) 1'b0;
        end else if (strobe === 1'b1 && strobe_was_low) begin
            strobe_was_low = 0;
            i_out = ladder_current(code);
            i_error = i_in - i_off - i_out + comparator_offset + normal(comparator_noise);
            if (trial_bit >= 0)
                i_error -= residue[trial_bit];
            comp_q <= #(DECIDE_DELAY) (i_error > 0.0);
            comp_done <= #(DECIDE_DELAY + DONE_DELAY) 1'b1;
            trial_bit--;
        end else begin
            strobe_was_low = 0;
        end
    end

endmodule

`default_nettype wire
