`timescale 1ns/1ps
// Coarse period counter: 9 bits on one restored ring tap, with a sticky carry.
module mrt_coarse (
    input  logic       tick,   // restored tap: one rising edge per ring period
    input  logic       clr_n,  // asynchronous clear, from a flop (glitch-free)
    output logic [8:0] cnt,    // rising edges of tick since the clear, mod 512
    output logic       cy      // sticky carry: the count has wrapped
);
    always_ff @(posedge tick or negedge clr_n)
        if (!clr_n) begin
            cnt <= '0;
            cy  <= 1'b0;
        end else begin
            cnt <= cnt + 9'd1;
            if (&cnt) cy <= 1'b1;
        end
endmodule
