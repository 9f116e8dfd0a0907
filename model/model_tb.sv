`timescale 1ns/1ps
// Conversions of the real-number model at listed operating points, timed as the conversion bench drives the macro.
module model_tb;
    logic clk = 1'b0, rst_n = 1'b0, wake = 1'b0;
    logic [13:0] code;
    logic valid, done, err;

    mrt_model dut (.clk(clk), .rst_n(rst_n), .wake(wake), .code(code), .valid(valid), .done(done), .err(err));

    always #125 clk = ~clk;    // 4 MHz

    string points;
    integer fd;
    real temp, vdd, t_wake;

    initial begin
        if (!$value$plusargs("points=%s", points)) $fatal(1, "model_tb: no +points=FILE");
        fd = $fopen(points, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot read %s", points);

        // wake as in bench/conv.sp: rst_n released at 0.3 us, wake 111 ns after a clk edge
        #300 rst_n = 1'b1;
        while ($fscanf(fd, "%f %f\n", temp, vdd) == 2) begin
            dut.u_analog.temp_c = temp;
            dut.u_analog.vdd_v  = vdd;
            @(posedge clk);
            @(posedge clk);
            #111 wake = 1'b1;
            t_wake = $realtime;
            #50 wake = 1'b0;

            fork : wait_done
                @(posedge done) disable wait_done;
                @(posedge err) begin $display("model_tb: timeout at %g C", temp); $fatal(1); end
                #40000 begin $display("model_tb: no code at %g C", temp); $fatal(1); end
            join
            $display("model temp %g vdd %g code %0d t_wake_us %.4f", temp, vdd, code, ($realtime - t_wake) / 1000.0);
            repeat (8) @(posedge clk);
        end
        $fclose(fd);
        $finish;
    end
endmodule
