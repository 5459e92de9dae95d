// SAR conversion control

`timescale 1ns / 1ps
`default_nettype none

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_q,
    input  logic       comp_done,
    output logic      [9:0] code,
    output logic            track,
    output logic            az_out,
    output logic            az_dump,
    output logic            strobe,
    output logic      [9:0] d,
    output logic            eoc
);

    localparam int unsigned LAST_STATE = 11;
    localparam logic [9:0] MSB = 10'b10_0000_0000;

    logic [3:0] state;
    logic       odd;
    logic       preset;
    logic       hold_code;
    logic       hold_late;
    logic       load_n;
    logic       az_enable;
    logic       strobe_enable;
    logic       strobe_enable_latched;
    logic [9:0] trial;
    logic [9:0] pointer;
    logic [9:0] trial_next;

    // Count twelve states on rising edges
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 4'd0;
        end else if (state == LAST_STATE[3:0]) begin
            state <= 4'd0;
        end else begin
            state <= state + 4'd1;
        end
    end

    // Load the result, start track and preset the trial at F0
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d         <= '0;
            eoc       <= 1'b0;
            odd       <= 1'b0;
            track     <= 1'b1;
            preset    <= 1'b0;
            az_enable <= 1'b0;
        end else begin
            eoc       <= (state == 4'd0);
            preset    <= (state == 4'd0);
            az_enable <= (state == 4'd0);
            if (state == 4'd0) begin
                d     <= trial;
                odd   <= !odd;
                track <= 1'b1;
            end else if (state == 4'd1) begin
                track <= 1'b0;
            end
        end
    end

    // Extend the forced code to R2
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_late <= 1'b0;
        end else begin
            hold_late <= (state == 4'd0);
        end
    end

    // Force the code from F0 until R2. The two windows overlap from R1 to F1.
    assign hold_code = preset || hold_late;

    // Gate auto-zero to the high half from R1 to F1. az_enable changes only
    // on falling edges, so the pulse has no glitch. Both terminals are
    // auto-zeroed throughout reset, so the stores start converged.
    assign az_out  = (clk && az_enable && !odd) || !rst_n;
    assign az_dump = (clk && az_enable && odd) || !rst_n;

    // Gate the strobe. It stays high through disabled cycles, which holds
    // the comparator preamp in reset there. The enable latch is open while
    // clk is high, so it changes only while strobe is already high.
    assign strobe_enable = (state >= 4'd2);

    always_latch begin
        if (!rst_n) begin
            strobe_enable_latched = 1'b0;
        end else if (clk) begin
            strobe_enable_latched = strobe_enable;
        end
    end

    assign strobe = clk || !strobe_enable_latched;

    // Set the next trial from the decision on the current bit
    always_comb begin
        trial_next = trial & ~pointer;
        if (comp_q) begin
            trial_next = trial_next | pointer;
        end
        trial_next = trial_next | (pointer >> 1);
    end

    // Clock the SAR register and pointer by the comparator. The preset from
    // F0 to F1 reloads the MSB trial in every conversion, so a missing or
    // extra done spoils one conversion only.
    assign load_n = rst_n && !preset;

    always_ff @(posedge comp_done or negedge load_n) begin
        if (!load_n) begin
            trial   <= MSB;
            pointer <= MSB;
        end else begin
            trial   <= trial_next;
            pointer <= pointer >> 1;
        end
    end

    // Drive the ladder
    assign code = hold_code ? {10{odd}} : trial;

endmodule

`default_nettype wire
