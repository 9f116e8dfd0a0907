`timescale 1ns/1ps
// Stand-in for the control with every output at its reset value except err, which is unknown.
module mrt_ctrl (
    input  logic        clk, rst_n, wake, rdy, ta, tb,
    input  logic [14:0] q,
    output logic        pd, ring_en, strobe,
    output logic [13:0] code,
    output logic        valid, done, err
);
    assign pd      = 1'b1;
    assign ring_en = 1'b0;
    assign strobe  = 1'b0;
    assign code    = '0;
    assign valid   = 1'b0;
    assign done    = 1'b0;
    assign err     = 1'bx;
endmodule
