`timescale 1ns/1ps
// Two-flop synchroniser with an asynchronous clear.
module mrt_sync2 (
    input  logic clk,
    input  logic clr_n,  // asynchronous clear of both flops
    input  logic d,      // asynchronous input
    output logic q       // synchronised output
);
    logic s1;

    always_ff @(posedge clk or negedge clr_n)
        if (!clr_n) {q, s1} <= 2'b00;
        else        {q, s1} <= {s1, d};
endmodule
