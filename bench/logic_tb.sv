`timescale 1ns/1ps
// Self-checking bench of the whole macro around the real-number model, from one fixed seed.
module logic_tb;
    localparam real TCLK   = 250.0;               // 4 MHz, ns
    localparam real TW_S   = 64.0 * TCLK * 1.0e-9; // window, s
    localparam real K_HZ   = 30.0 * TW_S;          // steps over the window per Hz of f (2N Tw)
    localparam int  IDLE   = 0;
    localparam int  POWER  = 1;
    localparam int  SETTLE = 2;
    localparam int  COUNT  = 3;
    localparam int  DECODE = 4;

    logic        clk = 1'b0, rst_n = 1'b1, wake = 1'b0;
    logic [13:0] code;
    logic        valid, done, err;

    mrt_model dut (.clk(clk), .rst_n(rst_n), .wake(wake), .code(code), .valid(valid), .done(done), .err(err));

    always #(TCLK / 2.0) clk = ~clk;

    // CHECKS
    int    failures = 0, checks = 0;
    string case_name = "reset at start";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1000.0);
        end
    endtask

    // MONITORS
    // Every landed code is checked against the model's own step count s. Counter B has wrapped from
    // s = 15345 on and A from 15360 on, so in between the code saturates only where B is read.
    int          n_done = 0, n_err = 0, n_pd_fall = 0;
    logic [13:0] landed[$];
    realtime     t_done = 0.0, t_pd_fall = 0.0, t_err = 0.0;

    always @(posedge done) begin
        int  s;
        real counted;
        t_done = $realtime;
        #1;
        s = dut.u_analog.steps_at_strobe;
        n_done++;
        landed.push_back(code);
        if (dut.u_analog.f_force_hz > 0.0) begin
            counted = 30.0 * dut.u_analog.f_hz * (TW_S + dut.u_analog.dt_s);
            check(real'(s) > counted - 1.01 && real'(s) < counted + 1.01,
                  $sformatf("model counted %0d steps, 2N f (Tw + dt) = %0.2f", s, counted));
        end
        if (s < 15345)
            check(code == 14'(s), $sformatf("code %0d, %0d steps, f %0.6f MHz", code, s, dut.u_analog.f_hz / 1.0e6));
        else if (s >= 15360)
            check(code == 14'h3FFF, $sformatf("code %0d, %0d steps: not saturated", code, s));
        else
            check(code == 14'(s) || code == 14'h3FFF, $sformatf("code %0d, %0d steps", code, s));
    end

    always @(negedge done)
        if (rst_n) check($realtime - t_done > TCLK - 0.01 && $realtime - t_done < TCLK + 0.01, "done not one clk period");

    always @(posedge err) begin
        n_err++;
        t_err = $realtime;
    end

    always @(negedge dut.pd) begin
        n_pd_fall++;
        t_pd_fall = $realtime;
    end

    initial begin
        #60ms;
        failures++;
        $display("FAIL watchdog: the bench did not finish in 60 ms");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // STIMULUS
    int seed = 20261224;

    function automatic real uniform(input real lo, input real hi);
        return lo + (hi - lo) * (real'($unsigned($random(seed))) / 4294967296.0);
    endfunction

    function automatic real random_ns(input real span);
        return uniform(0.0, span);
    endfunction

    // a code within one step of 2N f Tw (f forced, dt = 0)
    function automatic bit near(input logic [13:0] c, input real f);
        return real'(c) > K_HZ * f - 1.01 && real'(c) < K_HZ * f + 1.01;
    endfunction

    // two codes landed, in order, for two forced frequencies
    task automatic check_two_codes(input real f_first, input real f_second);
        check(landed.size() == 2, $sformatf("%0d codes from two requests", landed.size()));
        if (landed.size() == 2)
            check(near(landed[0], f_first) && near(landed[1], f_second),
                  $sformatf("codes %0d, %0d for %0.1f and %0.1f steps", landed[0], landed[1], K_HZ * f_first, K_HZ * f_second));
    endtask

    task automatic pulse_wake(input real width);
        wake = 1'b1;
        #(width);
        wake = 1'b0;
    endtask

    task automatic wait_result(output bit got_done, output bit got_err);
        int d0, e0;
        d0 = n_done;
        e0 = n_err;
        repeat (200) begin  // 50 us
            @(negedge clk);
            if (n_done != d0 || n_err != e0) break;
        end
        #2;
        got_done = (n_done != d0);
        got_err  = (n_err != e0);
    endtask

    task automatic wait_state(input int st);
        for (int n = 0; n < 200 && int'(dut.u_ctrl.state) != st; n++) @(negedge clk);
        check(int'(dut.u_ctrl.state) == st, $sformatf("state %0d never reached", st));
    endtask

    // one request at a random phase against clk; the code is checked by the monitor
    task automatic convert(input real f_hz);
        bit gd, ge;
        dut.u_analog.f_force_hz = f_hz;
        #(random_ns(250.0));
        pulse_wake(20.0);
        wait_result(gd, ge);
        check(gd && !ge, $sformatf("no code at f %0.6f MHz", f_hz / 1.0e6));
    endtask

    // f from s0 steps up, in increments of less than one step
    task automatic sweep(input string what, input real s0, input real span, input real inc);
        case_name = what;
        for (int k = 0; k * inc < span; k++) convert((s0 + k * inc) / K_HZ);
    endtask

    task automatic check_reset_values(input string where);
        check(code === 14'd0 && valid === 1'b0 && done === 1'b0 && err === 1'b0,
              $sformatf("outputs on reset in %s: code %0d valid %b done %b err %b", where, code, valid, done, err));
        check(dut.pd === 1'b1 && dut.ring_en === 1'b0 && dut.strobe === 1'b0 && dut.rdy === 1'b0 && dut.q === '0,
              $sformatf("analog half not powered down on reset in %s", where));
    endtask

    // TABLE POINTS (tests/cases/mrt_table_2x2.txt)
    real grid_temp[4] = '{0.0, 0.0, 100.0, 100.0};
    real grid_vdd[4]  = '{1.62, 1.98, 1.62, 1.98};
    real grid_f[4]    = '{4.10e6, 4.16e6, 5.74e6, 5.81e6};
    real grid_dt[4]   = '{6.0e-9, 17.0e-9, -3.0e-9, 9.0e-9};
    real grid_rdy[4]  = '{3.8e-6, 3.1e-6, 2.6e-6, 2.2e-6};

    // code = floor(2N f (Tw + dt)) within 1 step, and wake to done from its pieces
    task automatic table_point(input string what, input real temp, input real vdd, input real f, input real dt,
                               input real t_ready);
        bit      gd, ge;
        int      want, ready_periods;
        realtime t_edge, t_wake, t_first, expect_ns;

        case_name = what;
        dut.u_analog.temp_c = temp;
        dut.u_analog.vdd_v  = vdd;
        want          = $rtoi($floor(30.0 * f * (TW_S + dt)));
        ready_periods = $rtoi($ceil(t_ready * 1.0e9 / TCLK));
        repeat (8) @(posedge clk);
        t_edge = $realtime;
        #(1.0 + random_ns(247.0));
        t_wake = $realtime;
        pulse_wake(20.0);
        wait_result(gd, ge);
        check(gd && !ge, "no code");
        check(int'(code) - want <= 1 && want - int'(code) <= 1,
              $sformatf("code %0d, floor(2N f (Tw + dt)) = %0d at f %0.4f MHz, dt %0.1f ns", code, want, f / 1.0e6, dt * 1.0e9));
        t_first   = t_edge + 3.0 * TCLK - t_wake;
        expect_ns = t_first + (ready_periods + 72) * TCLK;
        check(t_done - t_wake > expect_ns - 0.01 && t_done - t_wake < expect_ns + 0.01,
              $sformatf("wake to done %0.3f us, expected %0.3f us", (t_done - t_wake) / 1000.0, expect_ns / 1000.0));
        $display("%s: code %0d, floor(2N f (Tw + dt)) %0d", what, code, want);
        $display("    wake to done %0.3f us: %0.3f us to the third clk edge (pd falls), t_ready %0.3f us rounded up to %0d periods,",
                 (t_done - t_wake) / 1000.0, t_first / 1000.0, t_ready * 1.0e6, ready_periods);
        $display("    then 72 periods (2 synchroniser, 4 settle, 64 window, 2 decode)");
    endtask

    // CASES
    bit          gd, ge;
    int          d0, p0, k0;
    logic [13:0] code_before;
    real         t_rdy_case[4] = '{20.5 * TCLK, 22.0 * TCLK - 20.0, 22.5 * TCLK, 22.0 * TCLK + 20.0};
    int          seen_edge[4]  = '{23, 24, 25, 25};
    real         overflow_s[4] = '{15362.5, 16100.5, 23100.5, 31000.5};
    real         chain_f[4]    = '{3.1e6, 4.7e6, 8.2e6, 5.5e6};
    int          states[4]     = '{POWER, SETTLE, COUNT, DECODE};
    string       state_names[4] = '{"POWER", "SETTLE", "COUNT", "DECODE"};
    real         f_lead, n_lead;

    initial begin
        dut.u_analog.t_ready_force_s = 1.0e-6;

        // reset from an unknown start
        #10.0;
        rst_n = 1'b0;
        #(3.0 * TCLK);
        check_reset_values("the unknown start");
        check(dut.u_analog.n_temp == 2 && dut.u_analog.n_vdd == 2, "the 2 x 2 table not read");
        rst_n = 1'b1;
        #(6.0 * TCLK);

        // seams: every phase over 3 periods and more at low, design-range, middle and high codes
        sweep("seam sweep at low codes", 0.3, 96.0, 0.4);
        sweep("seam sweep at 3000 steps", 2990.3, 96.0, 0.4);
        sweep("seam sweep at 7650 steps", 7650.3, 96.0, 0.4);
        sweep("seam sweep at 15240 steps", 15240.3, 96.0, 0.4);
        case_name = "random f in 3-9 MHz";
        repeat (100) convert(uniform(3.0e6, 9.0e6));

        // start offsets of one to two ring periods: every step before t_en must still reach the counters
        case_name = "start offset of 28-62 steps";
        for (int i = 0; i < 17; i++) begin
            f_lead = uniform(4.0e6, 9.0e6);
            n_lead = 28.0 + 2.0 * (i + uniform(0.0, 1.0));
            dut.u_analog.dt_force_s = n_lead / (30.0 * f_lead);
            convert(f_lead);
        end
        dut.u_analog.dt_force_s = 0.0;

        // overflow: past a wrap of the 9-bit counters the code saturates
        sweep("sweep across the counters' wrap", 15336.3, 40.0, 0.7);
        case_name = "overflow";
        foreach (overflow_s[i]) begin
            convert(overflow_s[i] / K_HZ);
            check(code == 14'h3FFF, $sformatf("code %0d at %0d steps", code, dut.u_analog.steps_at_strobe));
        end

        // 1 ns wake pulses at random phase: one conversion each, and no second
        case_name = "1 ns wake pulse at random phase";
        repeat (8) begin
            dut.u_analog.f_force_hz = (3000.0 + random_ns(1000.0)) / K_HZ;
            #(2000.0 + random_ns(250.0));
            d0 = n_done;
            p0 = n_pd_fall;
            pulse_wake(1.0);
            wait_result(gd, ge);
            #(20.0 * TCLK);
            check(gd && !ge && n_done == d0 + 1 && n_pd_fall == p0 + 1,
                  $sformatf("%0d conversions, %0d power-ups", n_done - d0, n_pd_fall - p0));
        end

        // rdy seen by the state machine at edges 23 and 24 of the timeout (converts) and 25 (times out)
        foreach (t_rdy_case[i]) begin
            case_name = $sformatf("rdy %0.1f ns after pd falls, seen at edge %0d of the 24-period timeout",
                                  t_rdy_case[i], seen_edge[i]);
            dut.u_analog.t_ready_force_s = t_rdy_case[i] * 1.0e-9;
            dut.u_analog.f_force_hz      = 3333.5 / K_HZ;
            code_before = code;
            #(random_ns(250.0));
            pulse_wake(20.0);
            wait_result(gd, ge);
            if (seen_edge[i] <= 24)
                check(gd && !ge && err === 1'b0, "no conversion");
            else begin
                check(!gd && ge && err === 1'b1 && valid === 1'b1 && code === code_before && dut.pd === 1'b1,
                      "not a timeout with err = 1, no done, code and valid kept");
                if (ge)
                    check(t_err - t_pd_fall > 24.0 * TCLK - 0.01 && t_err - t_pd_fall < 24.0 * TCLK + 0.01,
                          $sformatf("err %0.1f ns after pd fell, not 24 periods", t_err - t_pd_fall));
            end
        end
        dut.u_analog.t_ready_force_s = 1.0e-6;

        // reset in every state, then a conversion
        case_name = "reset in IDLE (after a timeout)";
        #(5.0 * TCLK + random_ns(250.0));
        check(int'(dut.u_ctrl.state) == IDLE && err === 1'b1 && valid === 1'b1, "not idle with err and valid set");
        rst_n = 1'b0;
        #1;
        check_reset_values("IDLE");
        #(100.0);
        rst_n = 1'b1;
        convert(3456.5 / K_HZ);
        foreach (states[i]) begin
            case_name = {"reset in ", state_names[i]};
            dut.u_analog.f_force_hz = 4321.5 / K_HZ;
            #(random_ns(250.0));
            pulse_wake(20.0);
            wait_state(states[i]);
            #(random_ns(200.0));
            check(int'(dut.u_ctrl.state) == states[i], "left the state before the reset");
            d0 = n_done;
            rst_n = 1'b0;
            #1;
            check_reset_values(state_names[i]);
            #(100.0);
            rst_n = 1'b1;
            #(30.0 * TCLK);
            check(n_done == d0 && dut.pd === 1'b1, "a code or a power-up after the reset with no request");
            convert((2500.5 + 100.0 * i) / K_HZ);
        end

        // a request during DECODE is kept and served next
        case_name = "request during DECODE";
        landed.delete();
        dut.u_analog.f_force_hz = chain_f[0];
        #(random_ns(250.0));
        pulse_wake(20.0);
        wait_state(DECODE);
        #(random_ns(200.0));
        pulse_wake(5.0);
        dut.u_analog.f_force_hz = chain_f[1];
        wait_result(gd, ge);
        wait_result(gd, ge);
        #(30.0 * TCLK);
        check_two_codes(chain_f[0], chain_f[1]);

        // back to back: each request in the period after the previous done, and one kept from POWER
        case_name = "back-to-back requests";
        landed.delete();
        for (int i = 0; i < 4; i++) begin
            dut.u_analog.f_force_hz = chain_f[i];
            #(random_ns(250.0));
            pulse_wake(20.0);
            wait_result(gd, ge);
        end
        #(30.0 * TCLK);
        check(landed.size() == 4, $sformatf("%0d codes from four requests", landed.size()));
        foreach (landed[i])
            if (i < 4)
                check(near(landed[i], chain_f[i]),
                      $sformatf("code %0d of request %0d, for %0.1f steps", landed[i], i + 1, K_HZ * chain_f[i]));

        // A wake edge in the period in which a request is accepted meets the capture flop's clear, and the
        // conversion just accepted serves it.
        case_name = "request in the accepting period";
        landed.delete();
        dut.u_analog.f_force_hz = chain_f[0];
        pulse_wake(20.0);
        wait_state(POWER);
        #(random_ns(100.0));
        pulse_wake(5.0);
        wait_result(gd, ge);
        #(60.0 * TCLK);
        check(landed.size() == 1, $sformatf("%0d codes from two requests in one period", landed.size()));

        case_name = "request kept from POWER";
        landed.delete();
        dut.u_analog.f_force_hz = chain_f[2];
        pulse_wake(20.0);
        wait_state(POWER);
        @(posedge clk);
        #(random_ns(200.0));
        pulse_wake(20.0);
        dut.u_analog.f_force_hz = chain_f[1];
        wait_result(gd, ge);
        wait_result(gd, ge);
        #(30.0 * TCLK);
        check_two_codes(chain_f[2], chain_f[1]);

        // the gated clock stops after the idle hold while clk runs, and starts again for a request
        case_name = "clock gated while idle";
        #(8.0 * TCLK);
        check(dut.pd === 1'b1, "not idle");
        k0 = 0;
        d0 = 0;
        fork
            repeat (40) @(posedge clk) k0++;
            forever @(posedge dut.u_ctrl.gclk) d0++;
        join_any
        disable fork;
        check(k0 == 40 && d0 == 0, $sformatf("gclk %0d rising edges over %0d of clk while idle", d0, k0));
        d0 = 0;
        fork
            convert(3600.5 / K_HZ);
            forever @(posedge dut.u_ctrl.gclk) d0++;
        join_any
        disable fork;
        check(d0 >= 74, $sformatf("gclk %0d rising edges over a conversion", d0));

        // the table's grid points, its centre and a point outside it
        dut.u_analog.f_force_hz      = -1.0;
        dut.u_analog.t_ready_force_s = -1.0;
        foreach (grid_f[i])
            table_point($sformatf("table point %0.0f C, %0.2f V", grid_temp[i], grid_vdd[i]), grid_temp[i], grid_vdd[i],
                        grid_f[i], grid_dt[i], grid_rdy[i]);
        table_point("table centre 50 C, 1.80 V (bilinear)", 50.0, 1.8, (grid_f[0] + grid_f[1] + grid_f[2] + grid_f[3]) / 4.0,
                    (grid_dt[0] + grid_dt[1] + grid_dt[2] + grid_dt[3]) / 4.0,
                    (grid_rdy[0] + grid_rdy[1] + grid_rdy[2] + grid_rdy[3]) / 4.0);
        table_point("outside the table -40 C, 2.50 V (clamped to 0 C, 1.98 V)", -40.0, 2.5, grid_f[1], grid_dt[1],
                    grid_rdy[1]);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
