`timescale 1ns/1fs
// Self-checking test of the conversion control, with a behavioural stand-in for
// the analog side: a 15-stage ring with a stage delay td that starts from its
// held state when ring_en arrives, phase latches that take the taps on strobe,
// ta/tb from tap 14, a ready that rises t_rdy after pd falls and stays up for
// t_rdy_off after pd rises (VDDA collapsing), and the boundary isolation cells
// (every input 0 while pd = 1). The expected code is the stand-in's own step
// count at the strobe, never the control's rule. Prints "failures = N".
module tb_mrt_ctrl;
    localparam real TCLK = 250.0;            // 4 MHz reference, ns
    localparam logic [14:0] HELD = 15'h5555; // ring held: even taps 1, odd taps 0

    // ---- control
    logic clk = 1'b0, rst_n = 1'b1, wake = 1'b0;
    logic pd, ring_en, strobe, valid, done, err;
    logic [13:0] code;
    logic rdy_i, ta_i, tb_i;
    logic [14:0] q_i;

    mrt_ctrl dut (.clk(clk), .rst_n(rst_n), .wake(wake), .rdy(rdy_i), .q(q_i),
                  .ta(ta_i), .tb(tb_i), .pd(pd), .ring_en(ring_en), .strobe(strobe),
                  .code(code), .valid(valid), .done(done), .err(err));

    always #(TCLK / 2.0) clk = ~clk;

    // ---- analog stand-in
    real td        = 5.0;     // stage delay, ns
    real t_path    = 1.5;     // logic output to the blocks (driver), ns, same for ring_en and strobe
    real t_tick    = 0.5;     // ring tap 14 to ta/tb at the counters (restorer, isolation), ns
    real t_rdy     = 3037.0;  // pd fall to ready (header, bias start-up), ns; off the clk edges
    real t_rdy_off = 900.0;   // pd rise to ready low (VDDA collapse), ns
    bit  rdy_never = 1'b0;    // a bias that never starts
    int  flip_tap  = -1;      // latched tap read wrong (a bubble), -1 for none

    logic ring_en_a = 1'b0, strobe_a = 1'b0, rdy_a = 1'b0, tap14_d = 1'b1;
    logic [14:0] ph = HELD, q_lat = HELD;
    int   steps = 0, steps_at_strobe = 0;
    realtime t_pd_fall = -1.0e9, t_pd_rise = -1.0e9;

    always @(ring_en) ring_en_a <= #(t_path) ring_en;
    always @(strobe)  strobe_a  <= #(t_path) strobe;
    always @(ph[14])  tap14_d   <= #(t_tick) ph[14];

    // The ring: tap (j-1) mod 15 toggles at step j after the start.
    always begin
        wait (ring_en_a === 1'b1);
        steps = 0;
        while (ring_en_a === 1'b1) begin
            #(td);
            if (ring_en_a === 1'b1) begin
                steps = steps + 1;
                ph[(steps - 1) % 15] = ~ph[(steps - 1) % 15];
            end
        end
        ph = HELD;
    end

    always @(posedge strobe_a) begin
        q_lat = ph;
        if (flip_tap >= 0) q_lat[flip_tap] = ~q_lat[flip_tap];
        steps_at_strobe = steps;
    end

    always @(negedge pd) t_pd_fall = $realtime;
    always @(posedge pd) t_pd_rise = $realtime;
    realtime t_rst_rise = -1.0e9;
    always @(posedge rst_n) t_rst_rise = $realtime;
    always #5 begin
        if (pd === 1'b0) begin
            if (!rdy_never && $realtime - t_pd_fall >= t_rdy) rdy_a = 1'b1;
        end else if ($realtime - t_pd_rise >= t_rdy_off) rdy_a = 1'b0;
    end

    assign rdy_i = rdy_a & ~pd;                 // isolation cells, SLEEP = pd
    assign ta_i  = tap14_d & ~pd;
    assign tb_i  = ~tap14_d & ~pd;
    assign q_i   = q_lat & {15{~pd}};

    // ---- checks
    int failures = 0, checks = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // Monitors that hold through every case.
    realtime t_en_rise = 0.0, t_done_rise = 0.0;
    int n_done = 0, n_err = 0;
    always @(posedge ring_en) begin
        t_en_rise = $realtime;
        check($realtime - t_pd_fall >= t_rdy + 4.0 * TCLK - 1.0,
              $sformatf("ring_en %0.1f ns after pd fell: not after a fresh ready", $realtime - t_pd_fall));
    end
    realtime t_strobe = 0.0, t_rdy_rise = 0.0;
    always @(posedge rdy_i) t_rdy_rise = $realtime;
    always @(posedge ring_en)   // first edge after ready, 2 more synchroniser edges, 4 settling periods
        check($realtime - t_rdy_rise > 6.0 * TCLK && $realtime - t_rdy_rise <= 7.0 * TCLK + 0.1,
              $sformatf("ring_en %0.1f ns after ready rose", $realtime - t_rdy_rise));
    always @(posedge strobe) t_strobe = $realtime;
    always @(posedge strobe)
        check($realtime - t_en_rise > 64.0 * TCLK - 0.1 && $realtime - t_en_rise < 64.0 * TCLK + 0.1,
              $sformatf("window %0.1f ns, not 64 clk periods", $realtime - t_en_rise));
    always @(negedge pd)
        if (rst_n)
            check($realtime - t_pd_rise > 4.0 * TCLK - 1.0,
                  $sformatf("pd high only %0.1f ns before power-up", $realtime - t_pd_rise));
    always @(pd or ring_en or strobe)
        if (rst_n && pd === 1'b1) check(ring_en === 1'b0 && strobe === 1'b0, "ring_en or strobe high while pd = 1");
    always @(posedge done) begin
        check($realtime - t_strobe > 2.0 * TCLK - 0.1 && $realtime - t_strobe < 2.0 * TCLK + 0.1 && pd === 1'b1,
              "code not landing 2 periods after strobe, with pd = 1");
        n_done++;
        t_done_rise = $realtime;
    end
    always @(negedge done)
        if (n_done > 0) check($realtime - t_done_rise > TCLK - 0.1 && $realtime - t_done_rise < TCLK + 0.1, "done not one clk period");
    always @(posedge err) begin
        check($realtime - t_pd_fall > 24.0 * TCLK - 0.1 && $realtime - t_pd_fall < 24.0 * TCLK + 0.1 && pd === 1'b1,
              $sformatf("timeout %0.1f ns after pd fell, not 24 periods", $realtime - t_pd_fall));
        n_err++;
    end

    // Expected code: the stand-in's step count s, or 16383 once the counter
    // read at that phase has seen 512 edges (A: s / 30 of them, read for
    // phases 8..22; B: (s + 15) / 30, read for the others).
    function automatic int expect_code(input int s);
        int p;
        p = s % 30;
        if (p >= 8 && p <= 22) return (s / 30 >= 512) ? 16383 : s;
        return ((s + 15) / 30 >= 512) ? 16383 : s;
    endfunction

    // Random phase against clk, from a fixed seed.
    int seed = 1;
    function automatic real rnd_phase();
        int r;
        r = $random(seed);
        return ((r < 0) ? -r : r) % 250;
    endfunction

    // One request; waits for done or err (or gives up after 40 us).
    task automatic request(input real width);
        wake = 1'b1;
        #(width);
        wake = 1'b0;
    endtask

    task automatic wait_result(output bit got_done, output bit got_err);
        int d0, e0;
        d0 = n_done;
        e0 = n_err;
        got_done = 1'b0;
        got_err  = 1'b0;
        repeat (160) begin
            #(TCLK);
            if (n_done != d0 || n_err != e0) break;
        end
        got_done = (n_done != d0);
        got_err  = (n_err != e0);
        #(TCLK);
    endtask

    task automatic convert(input real td_ns, input int tol, input string tag);
        bit gd, ge;
        int s, want;
        real e3, e5;
        td = td_ns;
        #(rnd_phase() + 0.3);   // random phase against clk
        // pd falls on the third clk edge after the wake edge (two synchroniser
        // flops, then the accepting edge), and no sooner than the fifth edge after
        // it rose (four whole periods with pd = 1).
        e3 = (real'($rtoi(($realtime - TCLK / 2.0) / TCLK)) + 3.0) * TCLK + TCLK / 2.0;
        e5 = (t_pd_rise > t_rst_rise) ? t_pd_rise : t_rst_rise;
        e5 = (real'($rtoi((e5 - TCLK / 2.0) / TCLK)) + 5.0) * TCLK + TCLK / 2.0;
        if (e3 < e5) e3 = e5;
        request(20.0);
        wait_result(gd, ge);
        check(t_pd_fall > e3 - 0.1 && t_pd_fall < e3 + 0.1,
              $sformatf("%s: pd fell at %0.1f ns, expected %0.1f ns", tag, t_pd_fall, e3));
        s = steps_at_strobe;
        want = expect_code(s);
        check(gd && !ge, {tag, ": no done"});
        check(valid === 1'b1 && err === 1'b0, {tag, ": valid/err after done"});
        check((int'(code) - want <= tol) && (want - int'(code) <= tol),
              $sformatf("%s: td %0.4f ns, %0d steps, code %0d, expected %0d", tag, td_ns, s, code, want));
    endtask

    bit gd, ge;
    int s_tgt;
    real skew_path[3] = '{1.5, 1.5, 17.0};
    real skew_tick[3] = '{0.5, 17.0, 0.5};
    int bubble_p[10] = '{28, 29, 0, 1, 2, 7, 13, 14, 15, 16};
    logic [13:0] code_before;

    initial begin
        // Reset from an unknown start (every flop and latch x until rst_n falls):
        // every output known, at power-down.
        #10.0;
        rst_n = 1'b0;
        #(3.0 * TCLK);
        check(pd === 1'b1 && ring_en === 1'b0 && strobe === 1'b0 && code === 14'd0 &&
              valid === 1'b0 && done === 1'b0 && err === 1'b0, "outputs after reset");
        rst_n = 1'b1;
        #(6.0 * TCLK);
        check(pd === 1'b1, "pd stays 1 with no request");

        // Conversions across many seams: every phase p over 62 consecutive step
        // counts, with the counters' ticks on time against the latches, late by
        // about 3 steps, and early by about 3 steps (a slow strobe path); then
        // counts over the design range (fewest at ss 0 C 1.98 V, ~1800; most at
        // ff 100 C 1.62 V, ~7500) and near the counter's end.
        foreach (skew_path[j]) begin
            t_path = skew_path[j];
            t_tick = skew_tick[j];
            for (s_tgt = 2990; s_tgt <= 3051; s_tgt++)
                convert(16000.0 / (s_tgt + 0.5), 0,
                        $sformatf("seam sweep, strobe path %0.1f ns, tick path %0.1f ns", t_path, t_tick));
        end
        t_path = 1.5;
        t_tick = 0.5;
        convert(16000.0 / 1800.5, 0, "1800 steps");
        convert(16000.0 / 3215.5, 0, "3215 steps");
        convert(16000.0 / 7523.5, 0, "7523 steps");
        convert(16000.0 / 15352.5, 0, "15352 steps");

        // Overflow: the chosen counter wraps, the code saturates (R4).
        convert(16000.0 / 15356.5, 0, "15356 steps (B wraps)");
        check(code === 14'h3FFF, "saturation at 15356 steps");
        convert(16000.0 / 16100.5, 0, "16100 steps");
        check(code === 14'h3FFF, "saturation at 16100 steps");
        convert(16000.0 / 31000.5, 0, "31000 steps");
        check(code === 14'h3FFF, "saturation past a second wrap");

        // One bubble in the latched taps moves the code by at most one step:
        // every tap, at phases near the wraps of the pattern and in between.
        for (int k = 0; k < 15; k++)
            foreach (bubble_p[i]) begin
                flip_tap = k;
                convert(16000.0 / (3000.5 + bubble_p[i]), 1,
                        $sformatf("bubble on tap %0d at phase %0d", k, bubble_p[i]));
            end
        flip_tap = -1;

        // A short wake pulse (1 ns) at random phase is served (R10).
        repeat (4) begin
            td = 16000.0 / 3100.5;
            #(rnd_phase() + 0.7);
            request(1.0);
            wait_result(gd, ge);
            check(gd && !ge && code == 14'(expect_code(steps_at_strobe)), "short wake pulse not served");
        end

        // A request during DECODE is kept and served next; the second conversion
        // waits for pd to stay high and for a fresh ready (checked by the
        // monitors: ring_en no earlier than t_rdy + 4 periods after pd fell).
        td = 16000.0 / 3333.5;
        request(20.0);
        for (int n = 0; n < 160 && strobe !== 1'b1; n++) #(TCLK);   // at most 40 us
        check(strobe === 1'b1, "strobe never rose");
        #(TCLK);
        request(5.0);
        wait_result(gd, ge);
        check(gd && code == 14'(expect_code(steps_at_strobe)), "first of two");
        td = 16000.0 / 3444.5;
        wait_result(gd, ge);
        check(gd && code == 14'(expect_code(steps_at_strobe)), "kept request not served");
        repeat (3) wait_result(gd, ge);
        check(!gd && !ge, "a third conversion from two requests");

        // A ready that never comes: err after 24 periods, no done, code kept (R11).
        code_before = code;
        rdy_never = 1'b1;
        request(20.0);
        wait_result(gd, ge);
        check(!gd && ge && err === 1'b1 && valid === 1'b1 && code === code_before && pd === 1'b1,
              "ready timeout: err, no done, code and valid kept");
        // A second timeout in a row gives a new err edge (R17).
        request(20.0);
        wait_result(gd, ge);
        check(!gd && ge && err === 1'b1 && code === code_before, "second timeout in a row: no new err edge");
        rdy_never = 1'b0;
        // Ready synchronised by the 24th edge lands; one period later it times out.
        t_rdy = 22.0 * TCLK - 20.0;
        convert(16000.0 / 3500.5, 0, "ready just before the timeout");
        t_rdy = 22.0 * TCLK + 20.0;
        request(20.0);
        wait_result(gd, ge);
        check(!gd && ge && err === 1'b1, "ready just after the timeout");
        t_rdy = 3037.0;
        convert(16000.0 / 3600.5, 0, "after a timeout");

        // Reset during the count: power-down and cleared outputs at once.
        request(20.0);
        for (int n = 0; n < 160 && ring_en !== 1'b1; n++) #(TCLK);  // at most 40 us
        check(ring_en === 1'b1, "ring_en never rose");
        #(10.0 * TCLK + 30.0);
        rst_n = 1'b0;
        #1;
        check(pd === 1'b1 && ring_en === 1'b0 && strobe === 1'b0 && code === 14'd0 &&
              valid === 1'b0 && done === 1'b0 && err === 1'b0, "outputs on reset during the count");
        #(2.0 * TCLK);
        rst_n = 1'b1;
        convert(16000.0 / 2500.5, 0, "after reset");

        // A 10 ns reset in the count, released 10 ns before a clk edge, with a wake
        // right after: pd stays high for 4 whole periods (monitor) and the next code
        // is counted on a fresh ready (R18).
        td = 16000.0 / 3200.5;
        request(20.0);
        for (int n = 0; n < 160 && ring_en !== 1'b1; n++) #(TCLK);  // at most 40 us
        check(ring_en === 1'b1, "ring_en never rose before the short reset");
        #(10.0 * TCLK);
        @(posedge clk);
        #(TCLK - 20.0);
        rst_n = 1'b0;
        #10.0;
        rst_n = 1'b1;
        #1.0;
        request(5.0);
        wait_result(gd, ge);
        check(gd && !ge && code == 14'(expect_code(steps_at_strobe)), "conversion after a short reset in the count");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
