`timescale 1ns/1ps
// Real-number model of the analog half: header, reference and ready detector, ring, restorers and phase latches.
module mrt_analog_model (
    input  logic        pd,
    input  logic        ring_en,
    input  logic        strobe,
    output logic        rdy,
    output logic        ta,
    output logic        tb,
    output logic [14:0] q
);
    localparam int          N        = 15;
    localparam int          MAX_ROWS = 4096;
    localparam logic [14:0] ODD      = 15'h2AAA;  // taps 1, 3, ..., 13
    localparam logic [14:0] HELD     = 15'h7FFF;  // normalised taps of the held ring (q = 15'h5555)

    // OPERATING POINT AND BENCH KNOBS
    real temp_c          = 27.0;
    real vdd_v           = 1.8;
    real f_force_hz      = -1.0;  // > 0: replaces f, with dt = dt_force_s
    real dt_force_s      = 0.0;
    real t_ready_force_s = -1.0;  // >= 0: replaces t_ready

    // AT THE OPERATING POINT, TAKEN WHEN PD FALLS
    real f_hz      = 0.0;
    real dt_s      = 0.0;
    real t_ready_s = 0.0;

    integer steps           = 0;  // phase steps since ring_en rose
    integer steps_at_strobe = 0;  // steps when strobe rose

    // PARAMETER TABLE
    real tab[0:MAX_ROWS-1][0:4];  // temp_c vdd_v f_hz dt_s t_ready_s
    real temp_axis[0:MAX_ROWS-1], vdd_axis[0:MAX_ROWS-1];
    int  n_temp = 0, n_vdd = 0;

    task automatic read_table(input string path);
        int          fd, n, rows;
        string       line, extra;
        real         c[0:4];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "mrt_analog_model: cannot open table %s", path);
        rows = 0;
        while ($fgets(line, fd) > 0) begin
            if (line[0] == "#" || $sscanf(line, "%s", extra) != 1) continue;
            n = $sscanf(line, "%f %f %f %f %f %s", c[0], c[1], c[2], c[3], c[4], extra);
            if (n != 5) $fatal(1, "mrt_analog_model: %s: not five numbers: %s", path, line);
            if (rows == MAX_ROWS) $fatal(1, "mrt_analog_model: %s: more than %0d rows", path, MAX_ROWS);
            for (int k = 0; k < 5; k++) tab[rows][k] = c[k];
            rows++;
        end
        $fclose(fd);
        if (rows == 0) $fatal(1, "mrt_analog_model: %s: no rows", path);

        // full grid, sorted by temperature, then supply
        while (n_vdd < rows && tab[n_vdd][0] == tab[0][0]) n_vdd++;
        n_temp = rows / n_vdd;
        if (n_temp * n_vdd != rows) $fatal(1, "mrt_analog_model: %s: not a full grid", path);
        for (int k = 0; k < n_vdd; k++) vdd_axis[k] = tab[k][1];
        for (int i = 0; i < n_temp; i++) temp_axis[i] = tab[i * n_vdd][0];
        for (int r = 0; r < rows; r++) begin
            if (tab[r][0] != temp_axis[r / n_vdd] || tab[r][1] != vdd_axis[r % n_vdd])
                $fatal(1, "mrt_analog_model: %s: row %0d is off the grid", path, r + 1);
            if (tab[r][2] <= 0.0 || tab[r][4] < 0.0)
                $fatal(1, "mrt_analog_model: %s: row %0d has f <= 0 or t_ready < 0", path, r + 1);
        end
        for (int k = 1; k < n_vdd; k++)
            if (vdd_axis[k] <= vdd_axis[k - 1]) $fatal(1, "mrt_analog_model: %s: supplies not sorted", path);
        for (int i = 1; i < n_temp; i++)
            if (temp_axis[i] <= temp_axis[i - 1]) $fatal(1, "mrt_analog_model: %s: temperatures not sorted", path);
    endtask

    initial begin
        string path;
        void'($value$plusargs("temp=%f", temp_c));
        void'($value$plusargs("vdd=%f", vdd_v));
        if ($value$plusargs("table=%s", path)) read_table(path);
    end

    // BILINEAR LOOKUP, CLAMPED TO THE GRID
    function automatic real lookup(input int col);
        int  i = 0, k = 0, i1, k1;
        real x, y, u = 0.0, v = 0.0;

        if (n_temp == 0) $fatal(1, "mrt_analog_model: no table (+table=PATH) and no forced values");
        x = temp_c;
        y = vdd_v;
        while (i < n_temp - 2 && x > temp_axis[i + 1]) i++;
        while (k < n_vdd - 2 && y > vdd_axis[k + 1]) k++;
        i1 = (n_temp > 1) ? i + 1 : i;
        k1 = (n_vdd > 1) ? k + 1 : k;
        if (i1 > i) u = (x - temp_axis[i]) / (temp_axis[i1] - temp_axis[i]);
        if (k1 > k) v = (y - vdd_axis[k]) / (vdd_axis[k1] - vdd_axis[k]);
        u = (u < 0.0) ? 0.0 : (u > 1.0) ? 1.0 : u;
        v = (v < 0.0) ? 0.0 : (v > 1.0) ? 1.0 : v;
        return (1.0 - u) * (1.0 - v) * tab[i * n_vdd + k][col] + (1.0 - u) * v * tab[i * n_vdd + k1][col]
             + u * (1.0 - v) * tab[i1 * n_vdd + k][col] + u * v * tab[i1 * n_vdd + k1][col];
    endfunction

    // HEADER, REFERENCE AND READY
    logic rdy_raw = 1'b0;

    always @(negedge pd) begin : power_up
        if (f_force_hz > 0.0) begin
            f_hz = f_force_hz;
            dt_s = dt_force_s;
        end else begin
            f_hz = lookup(2);
            dt_s = lookup(3);
        end
        t_ready_s = (t_ready_force_s >= 0.0) ? t_ready_force_s : lookup(4);
        #(t_ready_s * 1.0e9) rdy_raw = 1'b1;
    end

    always @(posedge pd) begin
        disable power_up;
        rdy_raw = 1'b0;
    end

    // RING
    // Each step is placed at its own absolute time from j, so the 1 ps rounding does not add up over a window.
    // The 2N f dt steps that the start offset puts before t_en run at twice the rate from t_en and meet the
    // ring's own line dt later. Landing them at one instant would hide whole periods from the counters.
    logic [14:0] t = HELD;  // normalised taps, t_k = ph_k xor (k odd)
    wire  [14:0] ph = t ^ ODD;
    realtime     t_en;

    always @(posedge ring_en) begin : ring
        real rate, lead, place, t_step;
        rate  = 2.0 * N * f_hz * 1.0e-9;  // steps per ns
        lead  = rate * dt_s * 1.0e9;      // 2N f dt
        t_en  = $realtime;
        steps = 0;
        forever begin
            // step j at t_en + max(j / 2, j - 2N f dt) / (2N f)
            place = steps + 1 - lead;
            if (place < (steps + 1) / 2.0) place = (steps + 1) / 2.0;
            t_step = t_en + place / rate;
            if (t_step > $realtime) #(t_step - $realtime);
            t[steps % N] = ~t[steps % N];
            steps = steps + 1;
        end
    end

    always @(negedge ring_en) begin
        disable ring;
        t = HELD;
    end

    // PHASE LATCHES
    // The drawn latch closes about 1.4 ns after strobe rises. The model takes the word at the edge itself,
    // where the transistor benches count the steps, so the code is the step count at that edge.
    logic [14:0] q_lat = '0;

    always @(posedge strobe) begin
        q_lat           = ph;
        steps_at_strobe = steps;
    end

    always @(posedge pd) q_lat = '0;  // VDDA clamped

    // BOUNDARY ISOLATION
    assign rdy = rdy_raw & ~pd;
    assign ta  = ph[14] & ~pd;
    assign tb  = ~ph[14] & ~pd;
    assign q   = q_lat & {15{~pd}};
endmodule
