// -----------------------------------------------------------------------------
// ramp_tb.sv    10-bit single-slope conversions through the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module ramp_tb;

    localparam real PERIOD       = 20.0;
    localparam int  CYCLE_LIMIT  = 200;
    localparam int  FULL_SCALE   = 1024;
    localparam real RAMP_START   = 0.9;
    localparam real RAMP_STEP    = 0.25e-3;
    localparam int  LEAD_CODES   = 24;
    localparam real RIPPLE_HALF  = 0.025;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec;
    logic [5:0] trim;
    logic       cal;
    logic       done;
    real        inp = 0.9;
    real        inn = 0.9;
    real        vdd = 1.8;
    bit         ripple = 1'b0;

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

    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // The square ripple sits high for odd decisions and low for even ones,
    // as the calibrate bench's ripple does at its worst phase.
    always @(negedge clk)
        vdd = die.model.vdd_nominal + (ripple ? ((die.model.decisions % 2) ? RIPPLE_HALF : -RIPPLE_HALF) : 0.0);

    // -------------------------------------------------------------------------
    // One conversion
    // -------------------------------------------------------------------------

    // The ramp is on inn and the pixel level on inp, so the output falls on
    // the first clock at which the ramp has passed the level. The count
    // starts LEAD_CODES below the level's ideal code, on a clock of the same
    // parity as the full ramp's, because the model holds no other state.
    task automatic convert(input real level, output int code);
        int first;

        first = int'($floor((level - RAMP_START) / RAMP_STEP)) - LEAD_CODES;
        if (first < 0)
            first = 0;
        if ((first % 2) != (die.model.decisions % 2))
            first = first > 0 ? first - 1 : first + 1;
        inp  = level;
        code = FULL_SCALE - 1;
        for (int count = first; count < FULL_SCALE; count++) begin
            inn = RAMP_START + RAMP_STEP * count;
            @(negedge clk);
            if (dec === 1'b0) begin
                code = count;
                break;
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Record
    // -------------------------------------------------------------------------

    initial begin
        string path;
        int    levels_per_code;
        int    repeats;
        int    code;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "ramp_tb: no +parameters=FILE");
        if (!$value$plusargs("levels=%d", levels_per_code))
            levels_per_code = 32;
        if (!$value$plusargs("repeats=%d", repeats))
            repeats = 64;
        die.model.read_parameters(path);
        if ($test$plusargs("noise_off"))
            die.model.noise_rms = 0.0;
        ripple = $test$plusargs("ripple");
        vdd = die.model.vdd_nominal;

        // power-up calibration
        #40 rst_n = 1'b1;
        die.wait_done(CYCLE_LIMIT);
        @(negedge clk);
        $display("calibrated code %0d threshold %.6e", trim, die.model.threshold(trim, 1'b0));

        // code density over levels spread evenly across the ramp
        for (int index = 0; index < FULL_SCALE * levels_per_code; index++) begin
            convert(RAMP_START + RAMP_STEP * (index + 0.5) / levels_per_code, code);
            $display("density %0d", code);
        end

        // transition noise, repeated conversions at the middle of one code in 16
        for (int base = 8; base < FULL_SCALE - 8; base += 16)
            for (int repeat_index = 0; repeat_index < repeats; repeat_index++) begin
                convert(RAMP_START + RAMP_STEP * (base + 0.5), code);
                $display("repeat %0d %0d", base, code);
            end

        $display("ramp finished");
        $finish;
    end

endmodule
