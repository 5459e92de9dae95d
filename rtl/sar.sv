// SAR conversion control

`timescale 1ns / 1ps
`default_nettype none

module sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp_q,
    input  logic       comp_done,
    output logic [9:0] code,
    output logic       track,
    output logic       az_out,
    output logic       az_dump,
    output logic       strobe,
    output logic [9:0] d,
    output logic       eoc
);

    localparam logic [3:0] LAST_STATE = 4'd11;
    localparam logic [2:0] WARM_UP = 3'd5;
    localparam logic [9:0] MSB = 10'b10_0000_0000;

    logic       rst_meta;
    logic       rst_sync_n;
    logic [3:0] state;
    logic       odd;
    logic [2:0] warm;
    logic       fresh;
    logic       preset;
    logic       hold_late;
    logic       hold_code;
    logic       load_n;
    logic       az_enable;
    logic       strobe_enable;
    logic       strobe_enable_latched;
    logic [9:0] trial;
    logic [9:0] pointer;
    logic [9:0] trial_next;

    // Synchronise the release of reset to clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // Count twelve states on rising edges. Reset stands for state 0, so the
    // release acts as an R0 and the first conversion is an even one.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            state <= 4'd0;
        end else if (state == LAST_STATE) begin
            state <= 4'd0;
        end else begin
            state <= state + 4'd1;
        end
    end

    // Alternate the auto-zeroed terminal at R0
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            odd <= 1'b0;
        end else if (state == LAST_STATE) begin
            odd <= !odd;
        end
    end

    // Load the result, start track and auto-zero, and preset the trial at F0.
    // The first four conversions after reset, two of each parity, settle the
    // auto-zero stores and give no result.
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            d         <= '0;
            warm      <= '0;
            fresh     <= 1'b0;
            track     <= 1'b1;
            preset    <= 1'b0;
            az_enable <= 1'b0;
        end else begin
            fresh     <= (state == 4'd0) && (warm == WARM_UP);
            preset    <= (state == 4'd0);
            az_enable <= (state == 4'd0);
            if (state == 4'd0) begin
                track <= 1'b1;
                if (warm == WARM_UP) begin
                    d <= trial;
                end else begin
                    warm <= warm + 3'd1;
                end
            end else if (state == 4'd1) begin
                track <= 1'b0;
            end
        end
    end

    // Raise eoc half a cycle after d moves, for one cycle
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            eoc <= 1'b0;
        end else begin
            eoc <= fresh;
        end
    end

    // Extend the forced code from R1 to R2
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            hold_late <= 1'b1;
        end else begin
            hold_late <= (state == 4'd0);
        end
    end

    // Force the auto-zero code from the bit-0 decision until R2. An empty
    // pointer marks the decision, the preset covers F0 to F1 and hold_late
    // covers R1 to R2, so the windows overlap.
    assign hold_code = (pointer == '0) || preset || hold_late;

    // Auto-zero from F0 to F1. az_enable moves on falling edges and odd on
    // rising ones, so the pulses have no glitch. Reset holds both switches
    // closed at code 0, which is OUT's own auto-zero code.
    assign az_out  = (az_enable && !odd) || !rst_sync_n;
    assign az_dump = (az_enable && odd) || !rst_sync_n;

    // Gate the strobe. It stays high through disabled cycles, which holds
    // the comparator preamp in reset there. The enable latch is open while
    // clk is high, so it changes only while strobe is already high.
    assign strobe_enable = (state >= 4'd2);

    always_latch begin
        if (!rst_sync_n) begin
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
    assign load_n = rst_sync_n && !preset;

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
