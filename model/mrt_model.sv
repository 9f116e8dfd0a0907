`timescale 1ns/1ps
// The whole macro as the host sees it: the product's control around the real-number analog half.
module mrt_model (input logic clk, rst_n, wake, output logic [13:0] code, output logic valid, done, err);
    logic        pd, ring_en, strobe, rdy, ta, tb;
    logic [14:0] q;

    mrt_analog_model u_analog (
        .pd     (pd),
        .ring_en(ring_en),
        .strobe (strobe),
        .rdy    (rdy),
        .ta     (ta),
        .tb     (tb),
        .q      (q)
    );

    mrt_ctrl u_ctrl (
        .clk    (clk),
        .rst_n  (rst_n),
        .wake   (wake),
        .rdy    (rdy),
        .q      (q),
        .ta     (ta),
        .tb     (tb),
        .pd     (pd),
        .ring_en(ring_en),
        .strobe (strobe),
        .code   (code),
        .valid  (valid),
        .done   (done),
        .err    (err)
    );
endmodule
