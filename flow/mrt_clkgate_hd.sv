`timescale 1ns/1ps
// The control's clock gate on the kit's integrated clock gate, which holds the same latch and AND.
module mrt_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(clk), .GATE(en), .GCLK(gclk));
endmodule
