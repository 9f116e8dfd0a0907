`timescale 1ns/1ps
// Latch-based clock gate: gclk carries only whole high phases of clk.
module mrt_clkgate (
    input  logic clk,   // free-running reference clock
    input  logic en,    // gate enable, from flops clocked on rising edges
    output logic gclk   // gated clock
);
    logic en_l;

    always_latch
        if (!clk) en_l = en;   // transparent while clk is low

    assign gclk = clk & en_l;
endmodule
