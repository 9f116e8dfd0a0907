`timescale 1ns/1ps
// Reset test of the conversion control from an all-unknown start, one instance of the control a case.
module reset_case #(
    parameter string LABEL      = "",
    parameter string TEXT       = "",
    parameter logic  RESET_FROM = 1'b1,  // rst_n before its falling edge
    parameter bit    CLOCK_RUNS = 1'b1,  // else held at CLOCK_HELD through the reset edge
    parameter bit    CLOCK_HELD = 1'b0,
    parameter bit    RANDOM     = 1'b0,  // host inputs random, else x
    parameter int    SEED       = 1,
    parameter bit    RELEASE    = 1'b0,  // release the reset and serve one wake pulse
    parameter bit    READY      = 1'b1   // the stand-in's ready rises, else the request times out
);
    localparam real TCLK      = 250.0;
    localparam real T_FALL    = 1060.0;   // rst_n falls, 65 ns before a clk rise
    localparam real T_START   = 2560.0;   // a stopped clk starts
    localparam real T_RELEASE = 2190.0;   // rst_n rises, 65 ns after a clk rise
    localparam real T_WAKE    = 5450.0;
    localparam real T_RDY     = 3037.0;   // pd fall to ready
    localparam logic [14:0] HELD = 15'h5555;

    // The control and its inputs start unknown, so none of these has an initial value.
    logic        clk, rst_n, wake;
    logic        rdy_host, ta_host, tb_host;
    logic [14:0] q_host;
    wire         rdy, ta, tb;
    wire  [14:0] q;
    logic        pd, ring_en, strobe, valid, done, err;
    logic [13:0] code;

    mrt_ctrl dut (.clk(clk), .rst_n(rst_n), .wake(wake), .rdy(rdy), .q(q), .ta(ta), .tb(tb),
                  .pd(pd), .ring_en(ring_en), .strobe(strobe), .code(code), .valid(valid),
                  .done(done), .err(err));

    // CLOCK
    initial begin
        if (CLOCK_RUNS) begin
            clk = 1'b0;
        end else begin
            clk = CLOCK_HELD;
            #(T_START);
            clk = ~clk;
        end
        forever #(TCLK / 2.0) clk = ~clk;
    end

    // HOST INPUTS
    initial if (RANDOM) begin
        int seed;
        seed = SEED;
        forever begin
            wake     = $random(seed);
            rdy_host = $random(seed);
            ta_host  = $random(seed);
            tb_host  = $random(seed);
            q_host   = $random(seed);
            #(1 + {$random(seed)} % 40);
        end
    end

    // ANALOG STAND-IN
    // While pd = 0 the stand-in gives a ready T_RDY after pd falls (never for a timeout), a ring of
    // 15 stages started from its held state by ring_en, and phase latches that close on strobe.
    // While pd = 1 the inputs stay unknown, which is harsher than the 0 of the isolation cells.
    real         td = 16000.0 / 3215.5;
    logic        ready_a = 1'b0;
    logic [14:0] ph = HELD, q_latched = HELD;
    int          steps = 0, steps_at_strobe = 0;

    always @(negedge pd) begin
        ready_a = 1'b0;
        if (READY) begin
            #(T_RDY);
            if (pd === 1'b0) ready_a = 1'b1;
        end
    end

    always begin
        wait (ring_en === 1'b1);
        steps = 0;
        while (ring_en === 1'b1) begin
            #(td);
            if (ring_en === 1'b1) begin
                steps = steps + 1;
                ph[(steps - 1) % 15] = ~ph[(steps - 1) % 15];
            end
        end
        ph = HELD;
    end

    always @(posedge strobe) begin
        q_latched = ph;
        steps_at_strobe = steps;
    end

    wire powered = RELEASE && (pd === 1'b0);
    assign rdy = powered ? ready_a       : rdy_host;
    assign ta  = powered ? ph[14]        : ta_host;
    assign tb  = powered ? ~ph[14]       : tb_host;
    assign q   = powered ? q_latched     : q_host;

    // CHECKS
    int checks = 0, unknown = 0, wrong = 0;

    task automatic check_output(input string name, input logic [13:0] value, input int width,
                                input logic [13:0] want, input bit compare, input string at);
        string shown;
        if (width == 1) shown = $sformatf("%b", value[0]);
        else            shown = $sformatf("%b", value);
        checks++;
        if ($isunknown(value)) begin
            unknown++;
            $display("unknown case %s: %s = %s at %0.3f ns, %s", LABEL, name, shown, $realtime, at);
        end else if (compare && value !== want) begin
            wrong++;
            $display("wrong case %s: %s = %0d at %0.3f ns, %s, expected %0d", LABEL, name, value,
                     $realtime, at, want);
        end
    endtask

    // Every output against the given values, or only for being known.
    task automatic check_all(input string at, input bit compare, input logic want_pd,
                             input logic want_valid, input logic want_err, input logic [13:0] want_code);
        check_output("pd", pd, 1, want_pd, compare, at);
        check_output("ring_en", ring_en, 1, 0, compare, at);
        check_output("strobe", strobe, 1, 0, compare, at);
        check_output("code", code, 14, want_code, compare, at);
        check_output("valid", valid, 1, want_valid, compare, at);
        check_output("done", done, 1, 0, compare, at);
        check_output("err", err, 1, want_err, compare, at);
    endtask

    task automatic check_reset(input string at);
        check_all(at, 1'b1, 1'b1, 1'b0, 1'b0, 14'd0);
    endtask

    // Any output that turns unknown between the samples, once the reset has been applied
    bit armed = 1'b0;
    always @(pd, ring_en, strobe, code, valid, done, err)
        if (armed) begin
            if ($isunknown(pd))      check_output("pd", pd, 1, 0, 1'b0, "between samples");
            if ($isunknown(ring_en)) check_output("ring_en", ring_en, 1, 0, 1'b0, "between samples");
            if ($isunknown(strobe))  check_output("strobe", strobe, 1, 0, 1'b0, "between samples");
            if ($isunknown(code))    check_output("code", code, 14, 0, 1'b0, "between samples");
            if ($isunknown(valid))   check_output("valid", valid, 1, 0, 1'b0, "between samples");
            if ($isunknown(done))    check_output("done", done, 1, 0, 1'b0, "between samples");
            if ($isunknown(err))     check_output("err", err, 1, 0, 1'b0, "between samples");
        end

    function automatic int expect_code(input int s);
        int p;
        p = s % 30;
        if (p >= 8 && p <= 22) return (s / 30 >= 512) ? 16383 : s;
        return ((s + 15) / 30 >= 512) ? 16383 : s;
    endfunction

    // SEQUENCE
    initial begin
        rst_n = RESET_FROM;
        #(T_FALL);
        rst_n = 1'b0;
        #20.0;
        check_reset("20 ns after the reset edge");
        armed = 1'b1;

        if (!RELEASE) begin
            if (!CLOCK_RUNS) begin
                #1000.0;
                check_reset("1 us after the reset edge, clk stopped");
            end
            @(posedge clk);
            #20.0;
            check_reset("20 ns after the first clk rise in reset");
            repeat (4) @(posedge clk);
            #20.0;
            check_reset("20 ns after the fifth clk rise in reset");
        end else begin
            bit seen_done, seen_err;
            seen_done = 1'b0;
            seen_err  = 1'b0;

            // Idle after the release, wake at 0
            #300.0;
            wake = 1'b0;
            #(T_RELEASE - $realtime);
            rst_n = 1'b1;
            while ($realtime < T_WAKE - TCLK) begin
                @(negedge clk);
                check_reset("idle after the release");
            end

            // One wake pulse, then every output known at every falling clk edge
            #(T_WAKE - $realtime);
            wake = 1'b1;
            #20.0;
            wake = 1'b0;
            for (int n = 0; n < 160 && !seen_done && !seen_err; n++) begin
                @(negedge clk);
                check_all("during the request", 1'b0, 1'b0, 1'b0, 1'b0, 14'd0);
                seen_done = (done === 1'b1);
                seen_err  = (err === 1'b1);
            end
            repeat (7) begin
                @(negedge clk);
                check_all("after the request", 1'b0, 1'b0, 1'b0, 1'b0, 14'd0);
            end
            @(negedge clk);

            if (READY) begin
                if (!seen_done) begin
                    wrong++;
                    $display("wrong case %s: no done within 40 us of the wake pulse", LABEL);
                end
                check_all("8 clk periods after done", 1'b1, 1'b1, 1'b1, 1'b0,
                          14'(expect_code(steps_at_strobe)));
            end else begin
                if (!seen_err) begin
                    wrong++;
                    $display("wrong case %s: no err within 40 us of the wake pulse", LABEL);
                end
                check_all("8 clk periods after the timeout", 1'b1, 1'b1, 1'b0, 1'b1, 14'd0);
            end
        end

        $display("case %s checks %0d unknown %0d wrong %0d  (%s)", LABEL, checks, unknown, wrong, TEXT);
        reset_tb.checks   += checks;
        reset_tb.unknown  += unknown;
        reset_tb.wrong    += wrong;
        reset_tb.finished += 1;
    end
endmodule

module reset_tb;
    localparam int  CASES = 14;
    localparam real T_END = 50000.0;   // after the longest case, a request that never ends

    int checks = 0, unknown = 0, wrong = 0, finished = 0;

    // CASES
    reset_case #(.LABEL("1x"), .TEXT("rst_n 1 to 0, clk running, inputs x"))
        case_1x ();
    reset_case #(.LABEL("1r"), .TEXT("rst_n 1 to 0, clk running, inputs random"),
                 .RANDOM(1), .SEED(11))
        case_1r ();
    reset_case #(.LABEL("2x"), .TEXT("rst_n x to 0, clk running, inputs x"),
                 .RESET_FROM(1'bx))
        case_2x ();
    reset_case #(.LABEL("2r"), .TEXT("rst_n x to 0, clk running, inputs random"),
                 .RESET_FROM(1'bx), .RANDOM(1), .SEED(12))
        case_2r ();
    reset_case #(.LABEL("3ax"), .TEXT("rst_n 1 to 0, clk held 0, inputs x"),
                 .CLOCK_RUNS(0), .CLOCK_HELD(0))
        case_3ax ();
    reset_case #(.LABEL("3ar"), .TEXT("rst_n 1 to 0, clk held 0, inputs random"),
                 .CLOCK_RUNS(0), .CLOCK_HELD(0), .RANDOM(1), .SEED(13))
        case_3ar ();
    reset_case #(.LABEL("3bx"), .TEXT("rst_n 1 to 0, clk held 1, inputs x"),
                 .CLOCK_RUNS(0), .CLOCK_HELD(1))
        case_3bx ();
    reset_case #(.LABEL("3br"), .TEXT("rst_n 1 to 0, clk held 1, inputs random"),
                 .CLOCK_RUNS(0), .CLOCK_HELD(1), .RANDOM(1), .SEED(14))
        case_3br ();
    reset_case #(.LABEL("4ax"), .TEXT("rst_n x to 0, clk held 0, inputs x"),
                 .RESET_FROM(1'bx), .CLOCK_RUNS(0), .CLOCK_HELD(0))
        case_4ax ();
    reset_case #(.LABEL("4ar"), .TEXT("rst_n x to 0, clk held 0, inputs random"),
                 .RESET_FROM(1'bx), .CLOCK_RUNS(0), .CLOCK_HELD(0), .RANDOM(1), .SEED(15))
        case_4ar ();
    reset_case #(.LABEL("4bx"), .TEXT("rst_n x to 0, clk held 1, inputs x"),
                 .RESET_FROM(1'bx), .CLOCK_RUNS(0), .CLOCK_HELD(1))
        case_4bx ();
    reset_case #(.LABEL("4br"), .TEXT("rst_n x to 0, clk held 1, inputs random"),
                 .RESET_FROM(1'bx), .CLOCK_RUNS(0), .CLOCK_HELD(1), .RANDOM(1), .SEED(16))
        case_4br ();
    reset_case #(.LABEL("5c"), .TEXT("release, idle, one conversion, inputs x while pd = 1"),
                 .RELEASE(1))
        case_5c ();
    reset_case #(.LABEL("5t"), .TEXT("release, idle, one ready timeout, inputs x while pd = 1"),
                 .RELEASE(1), .READY(0))
        case_5t ();

    // RESULT
    initial begin
        #(T_END);
        $display("result cases %0d of %0d checks %0d unknown %0d wrong %0d",
                 finished, CASES, checks, unknown, wrong);
        $finish;
    end
endmodule
