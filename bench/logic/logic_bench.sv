// Self-checking bench of the SAR logic

`timescale 1ns / 1ps
`default_nettype none

module logic_bench;

    // Run the clock at 6 MHz, rounded to whole picoseconds
    localparam realtime HALF_PERIOD = 83.333;
    localparam realtime PERIOD = 2 * HALF_PERIOD;
    localparam realtime TOLERANCE = 0.01;
    localparam realtime TIME_LIMIT = 2_000_000.0;
    localparam int CONVERSION_CYCLES = 12;

    // Designed values, as in the model's designed parameter file
    localparam real R_HALF = 2.5e3;
    localparam real I_OFF = 20e-6;
    localparam real C_HOLD = 1e-12;
    localparam real C_SHARE = 1e-12;
    localparam real TEMP_C = 27.0;
    localparam real FULL_SCALE = 120e-6;
    localparam real LSB = FULL_SCALE / 1024;
    localparam real BOLTZMANN = 1.380649e-23;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin;
    logic [9:0] code;
    logic       track;
    logic       az_out;
    logic       az_dump;
    logic       strobe;
    logic [9:0] d;
    logic       eoc;

    logic quiet_q;
    logic quiet_done;
    logic noisy_q;
    logic noisy_done;
    bit   noisy = 0;
    bit   withhold = 0;
    bit   extra = 0;

    wire model_q = noisy ? noisy_q : quiet_q;
    wire model_done = noisy ? noisy_done : quiet_done;
    wire sar_done = (model_done && !withhold) || extra;

    int failures = 0;
    string case_name = "start";

    // Devices under test
    sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .comp_q(model_q),
        .comp_done(sar_done),
        .code(code),
        .track(track),
        .az_out(az_out),
        .az_dump(az_dump),
        .strobe(strobe),
        .d(d),
        .eoc(eoc)
    );

    analog_model #(.PARAMS_PLUSARG("model_params")) quiet_model (
        .vin(vin),
        .code(code),
        .track(track),
        .az_out(az_out),
        .az_dump(az_dump),
        .strobe(strobe),
        .comp_q(quiet_q),
        .comp_done(quiet_done)
    );

    analog_model #(.PARAMS_PLUSARG("noisy_params")) noisy_model (
        .vin(vin),
        .code(code),
        .track(track),
        .az_out(az_out),
        .az_dump(az_dump),
        .strobe(strobe),
        .comp_q(noisy_q),
        .comp_done(noisy_done)
    );

    reset_check #(.HALF_PERIOD(HALF_PERIOD)) unknown_outputs (
        .clk(clk),
        .code(code),
        .track(track),
        .az_out(az_out),
        .az_dump(az_dump),
        .strobe(strobe),
        .d(d),
        .eoc(eoc)
    );

    // Toggle the clock
    always #(HALF_PERIOD) clk = !clk;

    // Stop a run that hangs
    initial begin
        #(TIME_LIMIT);
        $fatal(1, "logic bench: time limit of %0.0f ns reached in %s", TIME_LIMIT, case_name);
    end

    // Count one failure
    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", case_name, message);
    endtask

    // Ladder current of a code from the designed weights
    function automatic real ladder_current(input int value);
        ladder_current = 0.0;
        for (int b = 0; b < 10; b++) begin
            if (value[b])
                ladder_current += LSB * (2.0 ** b);
        end
    endfunction

    // Expect the largest code whose ladder current is below the input's
    function automatic int expected_code(input real v_half);
        real signal;
        signal = v_half / R_HALF - I_OFF;
        expected_code = 0;
        for (int value = 1; value < 1024; value++) begin
            if (ladder_current(value) < signal)
                expected_code = value;
        end
    endfunction

    // Input voltage for a fractional code
    function automatic real level(input real code_value);
        level = (I_OFF + code_value * LSB) * R_HALF * (C_HOLD + C_SHARE) / C_HOLD;
    endfunction

    // Follow each conversion from its hold to its eoc
    real  held_vin;
    real  held_v_half;
    int   held_expected;
    int   held_ideal;
    bit   held_valid = 0;
    bit   held_exempt = 0;
    bit   held_noisy = 0;
    real  reported_vin;
    int   reported_expected;
    int   reported_ideal;
    bit   reported_valid = 0;
    bit   reported_exempt = 0;
    bit   reported_noisy = 0;
    int   eoc_count = 0;
    int   exact_count = 0;
    int   noisy_codes [$];
    int   noisy_expected [$];
    real  d_changed_at = 0.0;
    real  reset_at = -1.0;
    real  eoc_rose_at = 0.0;
    logic [9:0] latched_d;

    // Take the held value from the model in use, after the model has sampled
    // The hold noise of the designed parameters is 0.19 LSB rms at the input,
    // so the exact code follows the held value and not vin.
    always @(negedge track) begin
        if (track === 1'b0) begin
            #(TOLERANCE);
            held_vin = vin;
            held_v_half = noisy ? noisy_model.v_half : quiet_model.v_half;
            held_expected = expected_code(held_v_half);
            held_ideal = expected_code(held_vin * C_HOLD / (C_HOLD + C_SHARE));
            held_valid = 1;
            held_exempt = 0;
            held_noisy = noisy;
            check_hold();
        end
    end

    // Check the held value against kT/C noise
    task automatic check_hold;
        real kt;
        real sigma;
        real ideal;
        kt = BOLTZMANN * (TEMP_C + 273.15);
        sigma = $sqrt(kt / C_HOLD * (C_HOLD / (C_HOLD + C_SHARE)) ** 2 + kt / (C_HOLD + C_SHARE));
        ideal = held_vin * C_HOLD / (C_HOLD + C_SHARE);
        if ((held_v_half - ideal) > 6 * sigma || (ideal - held_v_half) > 6 * sigma)
            fail($sformatf("held %0.6f V for vin %0.6f V, over 6 sigma of kT/C noise", held_v_half, held_vin));
    endtask

    // Pass the held conversion on at F0, where d is loaded
    always @(posedge track) begin
        if (track === 1'b1) begin
            reported_vin = held_vin;
            reported_expected = held_expected;
            reported_ideal = held_ideal;
            reported_valid = held_valid;
            reported_exempt = held_exempt;
            reported_noisy = held_noisy;
            held_valid = 0;
        end
    end

    // Forget conversions cut by reset
    always @(negedge rst_n) begin
        reset_at = $realtime;
        held_valid = 0;
        reported_valid = 0;
    end

    always @(d) d_changed_at = $realtime;

    // Latch d on the rising edge of eoc and check it
    always @(posedge eoc) begin
        if (eoc === 1'b1) begin
            latched_d = d;
            eoc_rose_at = $realtime;
            eoc_count++;
            if ($realtime - d_changed_at < HALF_PERIOD - TOLERANCE)
                fail($sformatf("d moved %0.3f ns before eoc rose", $realtime - d_changed_at));
            if (!reported_valid) begin
                fail($sformatf("eoc at %0.3f ns with no finished conversion", $realtime));
            end else if (reported_exempt) begin
                $display("  %s: eoc %0d, vin %0.6f V, d %0d, expected %0d, not judged", case_name,
                         eoc_count, reported_vin, latched_d, reported_expected);
            end else if (reported_noisy) begin
                noisy_codes.push_back(latched_d);
                noisy_expected.push_back(reported_expected);
            end else begin
                exact_count++;
                if (reported_ideal == reported_expected)
                    $display("  %s: eoc %0d, vin %0.6f V, d %0d, expected %0d", case_name,
                             eoc_count, reported_vin, latched_d, reported_expected);
                else
                    $display("  %s: eoc %0d, vin %0.6f V, d %0d, expected %0d (%0d without hold noise)",
                             case_name, eoc_count, reported_vin, latched_d, reported_expected, reported_ideal);
                if (latched_d != reported_expected)
                    fail($sformatf("vin %0.6f V gave d %0d, expected %0d", reported_vin, latched_d, reported_expected));
            end
            reported_valid = 0;
        end
    end

    // Keep d for half a cycle after eoc rises
    always @(posedge eoc) begin
        if (eoc === 1'b1) begin
            #(HALF_PERIOD - TOLERANCE);
            if (d_changed_at > eoc_rose_at && reset_at < eoc_rose_at)
                fail($sformatf("d moved %0.3f ns after eoc rose", d_changed_at - eoc_rose_at));
        end
    end

    // Hold eoc high for one cycle
    always @(negedge eoc) begin
        if (eoc === 1'b0 && rst_n === 1'b1 && reset_at < eoc_rose_at) begin
            if ($realtime - eoc_rose_at < PERIOD - TOLERANCE || $realtime - eoc_rose_at > PERIOD + TOLERANCE)
                fail($sformatf("eoc high for %0.3f ns", $realtime - eoc_rose_at));
        end
    end

    // Wait until the eoc count reaches a target, within a count of cycles
    task automatic wait_eocs(input int target, input int max_cycles);
        int cycles;
        cycles = 0;
        while (eoc_count < target && cycles < max_cycles) begin
            @(posedge clk);
            cycles++;
            #(TOLERANCE);
        end
        if (eoc_count < target)
            fail($sformatf("eoc %0d did not come within %0d cycles", target, max_cycles));
    endtask

    // Set the input that the next hold takes
    task automatic next_level(input real value);
        @(negedge track);
        #(PERIOD);
        vin = value;
    endtask

    // Convert known levels across the range
    // The eoc after the first level is set reports the hold before it.
    task automatic known_levels;
        real levels [0:21];
        int target;
        levels = '{0.1, 0.05, level(0.5), level(1.5), level(2.5), level(85.5), level(170.5),
                   level(341.5), level(511.5), level(511.95), 0.4, level(512.05), level(512.5),
                   level(682.5), level(767.5), level(853.5), level(938.5), level(1020.5),
                   level(1022.5), level(1023.5), 0.7, 0.75};
        case_name = "case 1 known levels";
        $display("%s: %0d levels", case_name, $size(levels));
        foreach (levels[i]) begin
            next_level(levels[i]);
            if (i == 0)
                target = eoc_count + 1 + $size(levels);
        end
        wait_eocs(target, 3 * CONVERSION_CYCLES);
    endtask

    // Hold the affected level and set the following one
    // The affected conversion is reported by the next eoc and may be wrong,
    // the following one by the eoc after it and must be exact.
    task automatic hold_affected(input real affected, input real following, output int target);
        next_level(affected);
        @(negedge track);
        #(2 * TOLERANCE);
        held_exempt = 1;
        target = eoc_count + 2;
        #(PERIOD);
        vin = following;
    endtask

    // Withhold the done of one bit in one conversion
    task automatic withhold_done(input int bit_index, input real affected, input real following);
        int target;
        case_name = $sformatf("case 2 done of bit %0d withheld", bit_index);
        $display("%s", case_name);
        hold_affected(affected, following, target);
        repeat (10 - bit_index) @(posedge strobe);
        withhold = 1;
        @(negedge model_done);
        #(TOLERANCE);
        withhold = 0;
        wait_eocs(target, 3 * CONVERSION_CYCLES);
    endtask

    // Add one done pulse in the integration of one bit, while done is low
    task automatic add_done(input int bit_index, input real affected, input real following);
        int target;
        case_name = $sformatf("case 2 extra done before bit %0d", bit_index);
        $display("%s", case_name);
        hold_affected(affected, following, target);
        if (bit_index < 9) begin
            repeat (9 - bit_index) @(posedge strobe);
            @(negedge strobe);
        end
        #(40.0);
        extra = 1;
        #(5.0);
        extra = 0;
        wait_eocs(target, 3 * CONVERSION_CYCLES);
    endtask

    // Release reset at one clock phase and time the first eoc
    // A release at a rising edge may or may not be taken by that edge, so
    // the first eoc may come one cycle later there. Otherwise R0 of the first
    // conversion is the second rising edge after the release, and the result
    // of the fifth conversion gives eoc at R1, on rising edge 63.
    task automatic reset_phase(input int index, input realtime phase, input real value);
        int edges;
        int first_allowed;
        case_name = $sformatf("case 3 release %0.3f ns after a rising edge", phase);
        $display("%s", case_name);
        repeat (3 + 5 * index) @(posedge clk);
        #(17.0 * index);
        rst_n = 1'b0;
        vin = value;
        repeat (3) @(posedge clk);
        #(phase);
        rst_n = 1'b1;
        first_allowed = (phase == 0.0) ? 62 : 63;

        edges = 0;
        while (eoc !== 1'b1 && edges < 70) begin
            @(posedge clk);
            edges++;
            #(TOLERANCE);
        end
        if (eoc !== 1'b1)
            fail("no eoc within 70 cycles of the release");
        else if (edges < first_allowed)
            fail($sformatf("first eoc on rising edge %0d after the release, before edge %0d", edges, first_allowed));
        else if (edges > 63)
            fail($sformatf("first eoc on rising edge %0d after the release, after edge 63", edges));
        else
            $display("  %s: first eoc on rising edge %0d after the release", case_name, edges);
    endtask

    // Convert with comparator noise near a transition
    // The model in use changes at F0 or R1, after the last decision of the
    // conversion before and ahead of the next hold, where both dones are high.
    task automatic noisy_codes_check(input int count);
        int differ;
        int spread;
        int target;
        case_name = "case 5 comparator noise";
        $display("%s: %0d conversions at %0.6f V", case_name, count, level(512.05));
        noisy_codes.delete();
        noisy_expected.delete();
        @(posedge track);
        #(TOLERANCE);
        noisy = 1;
        vin = level(512.05);
        target = eoc_count + 1 + count;
        wait_eocs(target, (count + 2) * CONVERSION_CYCLES);
        noisy = 0;
        differ = 0;
        foreach (noisy_codes[i]) begin
            spread = noisy_codes[i] - noisy_expected[i];
            if (spread != 0)
                differ++;
            if (spread > 1 || spread < -1)
                fail($sformatf("d %0d, expected %0d within 1 LSB", noisy_codes[i], noisy_expected[i]));
        end
        $display("  %s: %0d of %0d codes moved by the comparator noise", case_name, differ, noisy_codes.size());
        if (noisy_codes.size() < count)
            fail($sformatf("%0d of %0d codes read", noisy_codes.size(), count));
        if (differ == 0)
            fail("no code moved by the comparator noise");
    endtask

    // Run the cases
    initial begin
        vin = level(300.5);

        case_name = "case 4 reset test";
        $display("%s: reset from the start, released after three cycles", case_name);
        repeat (3) @(posedge clk);
        #(HALF_PERIOD / 3);
        rst_n = 1'b1;
        wait_eocs(2, 7 * CONVERSION_CYCLES);

        known_levels();

        withhold_done(9, level(600.5), level(300.5));
        withhold_done(5, level(600.5), level(300.5));
        withhold_done(0, level(600.5), level(301.5));
        add_done(9, level(450.5), level(900.5));
        add_done(6, level(600.5), level(300.5));
        add_done(0, level(700.5), level(200.5));

        reset_phase(0, 0.0, level(100.5));
        reset_phase(1, 0.001, level(197.5));
        reset_phase(2, PERIOD / 8, level(294.5));
        reset_phase(3, PERIOD * 2 / 8, level(391.5));
        reset_phase(4, PERIOD * 3 / 8, level(488.5));
        reset_phase(5, HALF_PERIOD, level(585.5));
        reset_phase(6, PERIOD * 5 / 8, level(682.5));
        reset_phase(7, PERIOD * 6 / 8, level(779.5));
        reset_phase(8, PERIOD * 7 / 8, level(876.5));
        reset_phase(9, PERIOD - 0.001, level(973.5));
        case_name = "case 3 after the releases";
        wait_eocs(eoc_count + 1, 2 * CONVERSION_CYCLES);

        noisy_codes_check(48);

        case_name = "end";
        $display("exact codes checked: %0d, eocs seen: %0d, unknown output samples: %0d",
                 exact_count, eoc_count, unknown_outputs.unknowns);
        $display("failures = %0d", failures + unknown_outputs.unknowns);
        $finish;
    end

endmodule

`default_nettype wire
