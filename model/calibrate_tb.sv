// -----------------------------------------------------------------------------
// calibrate_tb.sv    one power-up calibration of the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module calibrate_tb;

    localparam real PERIOD      = 20.0;
    localparam int  CYCLE_LIMIT = 200;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [5:0] trim;
    logic       cal;
    logic       done;
    real        inp   = 0.9;
    real        inn   = 0.9;
    real        vdd   = 1.8;
    real        released;
    string      path;

    chukar_die die (
        .clk   (clk),
        .rst_n (rst_n),
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd),
        .dec   (dec),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    // first rising edge at 10 ns, as in the transistor benches
    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "calibrate_tb: no +parameters=FILE");
        die.model.read_parameters(path);
        die.model.noise_rms = 0.0;
        vdd = die.model.vdd_nominal;

        // reset released at 40 ns
        #40 rst_n = 1'b1;
        released = $realtime;
        die.wait_done(CYCLE_LIMIT);

        $display("model_code = %0d", trim);
        $display("model_residual = %.9e", die.model.threshold(trim, 1'b0));
        $display("model_done_ns = %.3f", $realtime - released);
        $finish;
    end

endmodule
