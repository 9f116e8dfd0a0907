`timescale 1ns/1ps
// Tab decoder: the 15 latched taps to the fine phase p in [0, 30).
//
// Normalised taps t_k = q_k xor (k odd) are all ones in the held state. The
// tap (j-1) mod 15 toggles at step j, so for phase p in the first half period
// (p < 15) the pattern is 0^p 1^(15-p) (t_0 first), in the second half
// 1^(p-15) 0^(30-p). A pattern with c ones is p1 = 15 - c (first half: the ones
// at the t_14 end) or p2 = 15 + c (second half: the ones at the t_0 end). The
// decoder counts c over all 15 taps, so one flipped bit moves it by one step
// only, and picks the half by which end holds more ones, counted over the
// three taps at each end (t_14..t_12 against t_0..t_2). On a tie, which takes a
// bubble next to a wrap of the pattern, it takes the cyclic midpoint of p1 and
// p2: 15 for c <= 7, 0 for c >= 8. Checked over all 30 phases when the rule was
// chosen: no bubble decodes exactly; any one flipped bit moves p by at most 1
// step (cyclic), any two by at most 4.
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
