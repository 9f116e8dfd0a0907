`timescale 1ns/1ps
// mrt_ctrl with one input and one output vector for ngspice d_cosim; pd leaves inverted.
module mrt_ctrl_cosim (
    input  logic [20:0] din,
    output logic [19:0] dout
);
    logic pd;

    assign dout[19] = ~pd;

    mrt_ctrl u_ctrl (
        .clk    (din[20]),
        .rst_n  (din[19]),
        .wake   (din[18]),
        .rdy    (din[17]),
        .ta     (din[16]),
        .tb     (din[15]),
        .q      (din[14:0]),
        .pd     (pd),
        .ring_en(dout[18]),
        .strobe (dout[17]),
        .done   (dout[16]),
        .valid  (dout[15]),
        .err    (dout[14]),
        .code   (dout[13:0])
    );
endmodule
