`timescale 1ns/1ps
// Latch-based clock gate: the enable is taken while clk is low and held while
// clk is high, so gclk only ever carries whole high phases of clk (no glitch
// whatever the enable does, as long as it changes only after rising clk edges,
// which holds for flops on clk or on gclk). Maps to a low-transparent latch and
// an AND gate, the structure of the kit's integrated clock gate.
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
