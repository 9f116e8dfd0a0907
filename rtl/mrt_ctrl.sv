`timescale 1ns/1ps
// Conversion control of the delay-line temperature sensor: wake, power, window count and tab decoding.
module mrt_ctrl (
    input  logic        clk,      // 4 MHz reference, free-running
    input  logic        rst_n,    // asynchronous reset: forces power-down
    input  logic        wake,     // a rising edge requests one conversion
    input  logic        rdy,      // bias ready, through an isolation cell (0 while pd = 1)
    input  logic [14:0] q,        // latched taps, q[k] from ring tap k
    input  logic        ta,       // restored tap 14: rises at steps 2N, 4N, ...
    input  logic        tb,       // inverted restored tap 14: rises at steps N, 3N, ...
    output logic        pd,       // power-down: header off, VDDA clamped, boundary isolated
    output logic        ring_en,  // starts the ring from its held state
    output logic        strobe,   // phase latches capture on its rising edge
    output logic [13:0] code,     // raw code, held until the next one lands
    output logic        valid,    // a code has landed since reset
    output logic        done,     // one clk period high when a code lands
    output logic        err       // the last request timed out waiting for rdy
);
    localparam int W        = 64;  // window in clk periods (16 us at 4 MHz)
    localparam int T_RDY    = 24;  // ready timeout in clk periods (6 us)
    localparam int T_SETTLE = 4;   // bias settling before the count (1 us)

    typedef enum logic [2:0] {IDLE, POWER, SETTLE, COUNT, DECODE} state_t;
    state_t state;

    logic [6:0]  timer;            // clk periods in the current state
    logic [3:0]  hold;             // edges seen with pd = 1 (thermometer)
    logic        ack;              // request accepted: clears the capture flop
    logic        cnt_run;          // releases the coarse counters
    logic        req, req_s, rdy_s, gclk;
    logic [8:0]  cnt_a, cnt_b, a_s, b_s;
    logic        cy_a, cy_b, cy_a_s, cy_b_s;
    logic [4:0]  p_dec, p_r;
    logic [13:0] code_next;

    // ---- wake capture: set by any rising edge of wake, cleared on acceptance.
    // An edge that meets the clear (the one clk period in which a request is
    // accepted) is served by the conversion just accepted, whose window opens
    // later still.
    wire req_clr = ~rst_n | ack;
    always_ff @(posedge wake or posedge req_clr)
        if (req_clr) req <= 1'b0;
        else         req <= 1'b1;

    mrt_sync2 u_req_sync (.clk(clk), .clr_n(rst_n), .d(req), .q(req_s));

    // ---- gated clock
    wire gate_en = (state != IDLE) | req_s | ~hold[3];
    mrt_clkgate u_cg (.clk(clk), .en(gate_en), .gclk(gclk));

    // ---- ready synchroniser, cleared while pd = 1 (pd is set by rst_n)
    mrt_sync2 u_rdy_sync (.clk(gclk), .clr_n(~pd), .d(rdy), .q(rdy_s));

    // ---- coarse counters, clocked by the ring, cleared until ring_en rises
    mrt_coarse u_cnt_a (.tick(ta), .clr_n(cnt_run), .cnt(cnt_a), .cy(cy_a));
    mrt_coarse u_cnt_b (.tick(tb), .clr_n(cnt_run), .cnt(cnt_b), .cy(cy_b));

    // ---- fine phase
    mrt_tapdec u_dec (.q(q), .p(p_dec));

    // ---- code from the sampled counters and the phase
    always_comb begin
        logic        use_a, back;
        logic [8:0]  cnt;
        logic [13:0] steps;
        // p in [8, 22]: A's last edge came 8..22 steps before the strobe.
        // p in [0, 7]: A's edge is within 7 steps; B's came 15..22 before.
        // p in [23, 29]: A's next edge is within 7 steps; B's last edge came
        // 8..14 before and counted one period more than A's.
        use_a = (p_r >= 5'd8) && (p_r <= 5'd22);
        back  = (p_r >= 5'd23);
        cnt   = use_a ? a_s : b_s;
        steps = (14'(cnt) << 5) - (14'(cnt) << 1) + 14'(p_r);  // 30 cnt + p
        if (use_a ? cy_a_s : cy_b_s)
            code_next = 14'h3FFF;                 // wrapped count: saturate (R4)
        else if (back)
            code_next = (cnt == 9'd0) ? 14'd0 : steps - 14'd30;  // 0: no period seen
        else
            code_next = steps;
    end

    // ---- sequence, on the gated clock
    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) begin
            state   <= IDLE;
            timer   <= '0;
            hold    <= '0;
            ack     <= 1'b0;
            pd      <= 1'b1;
            ring_en <= 1'b0;
            strobe  <= 1'b0;
            cnt_run <= 1'b0;
            a_s     <= '0;
            b_s     <= '0;
            cy_a_s  <= 1'b0;
            cy_b_s  <= 1'b0;
            p_r     <= '0;
            code    <= '0;
            valid   <= 1'b0;
            done    <= 1'b0;
            err     <= 1'b0;
        end else begin
            ack  <= 1'b0;
            done <= 1'b0;
            case (state)
                IDLE: begin
                    hold <= {hold[2:0], 1'b1};
                    // accepted only after 4 whole periods with pd = 1, after a short reset too
                    if (req_s && hold[3]) begin
                        state <= POWER;
                        pd    <= 1'b0;
                        ack   <= 1'b1;
                        err   <= 1'b0;                 // each timeout then gives a new edge
                        timer <= '0;
                    end
                end
                POWER: begin
                    if (rdy_s) begin
                        state <= SETTLE;
                        timer <= '0;
                    end else if (timer == 7'(T_RDY - 1)) begin
                        state <= IDLE;           // timeout: no code
                        pd    <= 1'b1;
                        err   <= 1'b1;
                        hold  <= '0;
                    end else
                        timer <= timer + 7'd1;
                end
                SETTLE: begin
                    if (timer == 7'(T_SETTLE - 1)) begin
                        state   <= COUNT;
                        ring_en <= 1'b1;
                        cnt_run <= 1'b1;
                        timer   <= '0;
                    end else
                        timer <= timer + 7'd1;
                end
                COUNT: begin
                    if (timer == 7'(W - 1)) begin
                        state  <= DECODE;
                        strobe <= 1'b1;
                        a_s    <= cnt_a;
                        b_s    <= cnt_b;
                        cy_a_s <= cy_a;
                        cy_b_s <= cy_b;
                        timer  <= '0;
                    end else
                        timer <= timer + 7'd1;
                end
                DECODE: begin
                    if (timer == '0) begin
                        p_r   <= p_dec;          // latches resolved one period ago
                        timer <= 7'd1;
                    end else begin
                        code    <= code_next;
                        done    <= 1'b1;
                        valid   <= 1'b1;
                        err     <= 1'b0;
                        state   <= IDLE;
                        pd      <= 1'b1;
                        ring_en <= 1'b0;
                        strobe  <= 1'b0;
                        cnt_run <= 1'b0;
                        hold    <= '0;
                    end
                end
                default: begin
                    state <= IDLE;
                    pd    <= 1'b1;
                end
            endcase
        end
endmodule
