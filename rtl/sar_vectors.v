// SAR logic with one input and one output vector
`timescale 1ns / 1ps
module sar_vectors (
    input  wire [3:0]  inputs,
    output wire [24:0] outputs
);
    sar core (
        .clk(inputs[3]), .rst_n(inputs[2]), .comp_q(inputs[1]), .comp_done(inputs[0]),
        .code(outputs[24:15]), .track(outputs[14]), .az_out(outputs[13]),
        .az_dump(outputs[12]), .strobe(outputs[11]), .d(outputs[10:1]), .eoc(outputs[0])
    );
endmodule
