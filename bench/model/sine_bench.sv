// Coherent sine on the real-number model

`timescale 1ns / 1ps
`default_nettype none

module sine_bench;

    localparam realtime HALF_PERIOD = 83.333;
    localparam realtime PERIOD = 2 * HALF_PERIOD;
    localparam int CONVERSION_CYCLES = 12;
    localparam int RECORD = 4096;
    localparam int CYCLES = 409;
    localparam int SKIPPED = 4;
    localparam real BACKOFF_DB = -1.0;
    localparam real PI = 3.14159265358979;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.4;
    logic [9:0] code;
    logic       track;
    logic       az_out;
    logic       az_dump;
    logic       strobe;
    logic       comp_q;
    logic       comp_done;
    logic [9:0] d;
    logic       eoc;

    real centre;
    real amplitude;
    real frequency;

    sar logic_core (
        .clk(clk), .rst_n(rst_n), .comp_q(comp_q), .comp_done(comp_done),
        .code(code), .track(track), .az_out(az_out), .az_dump(az_dump),
        .strobe(strobe), .d(d), .eoc(eoc)
    );

    analog_model model (
        .vin(vin), .code(code), .track(track), .az_out(az_out), .az_dump(az_dump),
        .strobe(strobe), .comp_q(comp_q), .comp_done(comp_done)
    );

    always #(HALF_PERIOD) clk = !clk;

    // Follow the sine between events of the logic
    always @(clk) vin = centre + amplitude * $sin(2.0 * PI * frequency * $realtime * 1e-9);

    // Set the tone from the model's own range
    // The input that reaches code 0 and full scale follows from the model's
    // sharing ratio, input resistor, threshold current and ladder weights.
    initial begin
        real ratio;
        real low;
        real high;

        #1;
        ratio = (model.c_hold + model.c_share) / model.c_hold;
        low = ratio * model.r_half * (model.i_off + model.ladder_current(10'd0));
        high = ratio * model.r_half * (model.i_off + model.ladder_current(10'd1023));
        centre = 0.5 * (low + high);
        amplitude = 0.5 * (high - low) * 10.0 ** (BACKOFF_DB / 20.0);
        frequency = CYCLES / (RECORD * CONVERSION_CYCLES * PERIOD * 1e-9);
        $display("sine_bench: range %.4f V to %.4f V, tone %.3f kHz, %.4f V peak", low, high,
                 frequency * 1e-3, amplitude);
    end

    // Record the codes at the rising edge of eoc
    initial begin
        string path;
        int fd;
        int count;

        if (!$value$plusargs("out=%s", path))
            $fatal(1, "sine_bench: no +out=FILE given");
        fd = $fopen(path, "w");
        if (fd == 0)
            $fatal(1, "sine_bench: cannot write %s", path);

        #(3 * PERIOD) rst_n = 1'b1;
        repeat (SKIPPED) @(posedge eoc);
        count = 0;
        while (count < RECORD) begin
            @(posedge eoc);
            $fdisplay(fd, "%0d %0d", count, d);
            count++;
            if (count % 1024 == 0)
                $display("sine_bench: %0d codes", count);
        end
        $fclose(fd);
        $display("sine_bench: done");
        $finish;
    end

    // Stop a run that hangs
    initial begin
        #((RECORD + SKIPPED + 10) * CONVERSION_CYCLES * PERIOD * 1.5);
        $fatal(1, "sine_bench: no eoc for too long");
    end

endmodule

`default_nettype wire
