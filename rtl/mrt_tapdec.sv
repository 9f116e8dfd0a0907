`timescale 1ns/1ps
// Tab decoder: the 15 latched taps to the fine phase p in [0, 30), tolerant of one bubble.
module mrt_tapdec (
    input  logic [14:0] q,   // latched taps, q[k] from ring tap k
    output logic [4:0]  p    // fine phase, 0..29
);
    localparam logic [14:0] ODD = 15'h2AAA;  // taps 1, 3, ..., 13

    logic [14:0] t;
    logic [3:0]  c;
    logic [1:0]  lo, hi;

    assign t  = q ^ ODD;
    assign lo = {1'b0, t[0]}  + {1'b0, t[1]}  + {1'b0, t[2]};
    assign hi = {1'b0, t[12]} + {1'b0, t[13]} + {1'b0, t[14]};

    always_comb begin
        c = '0;
        for (int k = 0; k < 15; k++) c += {3'b000, t[k]};
        if (hi > lo)      p = 5'd15 - {1'b0, c};                     // first half
        else if (lo > hi) p = (c == 4'd15) ? 5'd0 : 5'd15 + {1'b0, c}; // second half
        else              p = (c >= 4'd8) ? 5'd0 : 5'd15;
    end
endmodule
