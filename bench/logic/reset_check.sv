// Unknown outputs of the SAR logic

`timescale 1ns / 1ps
`default_nettype none

module reset_check #(
    parameter realtime HALF_PERIOD = 1000.0 / 12.0,
    parameter int PRINT_LIMIT = 100
) (
    input logic       clk,
    input logic [9:0] code,
    input logic       track,
    input logic       az_out,
    input logic       az_dump,
    input logic       strobe,
    input logic [9:0] d,
    input logic       eoc
);

    localparam realtime SETTLE = 0.001;

    int unknowns = 0;
    bit started = 0;

    wire [24:0] outputs = {code, track, az_out, az_dump, strobe, d, eoc};

    // Count one unknown sample
    task automatic sample(input string moment);
        if (started && $isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= PRINT_LIMIT)
                $display("FAIL reset: unknown output at %0.3f ns (%s): code %b track %b az_out %b az_dump %b strobe %b d %b eoc %b",
                         $realtime, moment, code, track, az_out, az_dump, strobe, d, eoc);
            else if (unknowns == PRINT_LIMIT + 1)
                $display("FAIL reset: more unknown outputs, counted but not printed");
        end
    endtask

    // Sample after each clock edge and just before the next one
    always @(posedge clk or negedge clk) begin
        if (clk === 1'b0 || clk === 1'b1) begin
            started = 1;
            #(SETTLE) sample("after a clock edge");
            #(HALF_PERIOD - 3 * SETTLE) sample("before a clock edge");
        end
    end

    // Sample after every change of an output
    always @(outputs) begin
        #(SETTLE) sample("after an output change");
    end

endmodule

`default_nettype wire
