// SAR logic stimulus for power

`timescale 1ns / 1ps

module sar_stimulus;

    localparam real PERIOD = 166.667;
    localparam real DONE_DELAY = 5.0;
    localparam real Q_LEAD = 0.8;
    localparam int WARM_UP = 4;
    localparam int CONVERSIONS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp_q = 1'b0;
    logic       comp_done = 1'b0;
    logic [9:0] code;
    logic       track;
    logic       az_out;
    logic       az_dump;
    logic       strobe;
    logic [9:0] d;
    logic       eoc;

    integer     seed = 20250;
    logic [9:0] level = 10'd0;
    logic [9:0] finished = 10'd0;
    int         results = 0;
    int         wrong = 0;
    string      vcd_file;

    sar dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // Decide on the code at each strobe edge, q ahead of done
    logic [9:0] ladder_code;

    always @(posedge strobe) begin
        ladder_code = code;
        #(DONE_DELAY - Q_LEAD) comp_q = (level >= ladder_code);
        #(Q_LEAD) comp_done = 1'b1;
    end

    always @(negedge strobe) begin
        #1.0 comp_done = 1'b0;
    end

    // Start a new level as tracking starts
    always @(posedge track) begin
        finished = level;
        level = $random(seed);
    end

    // Check each result against its level
    always @(posedge eoc) begin
        results = results + 1;
        if (d !== finished) begin
            wrong = wrong + 1;
            $display("conversion %0d: d = %0d for level %0d", results, d, finished);
        end
    end

    initial begin
        // Release reset after three cycles
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;

        // Record the conversions after reset
        if ($value$plusargs("vcd=%s", vcd_file)) begin
            $dumpfile(vcd_file);
            $dumpvars(0, dut);
        end
        repeat ((WARM_UP + CONVERSIONS) * 12 + 6) @(posedge clk);

        $display("checked %0d conversions, %0d wrong", results, wrong);
        if (results != CONVERSIONS || wrong != 0) begin
            $display("stimulus FAILED");
        end else begin
            $display("stimulus passed");
        end
        $finish;
    end

endmodule
