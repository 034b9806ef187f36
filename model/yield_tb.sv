// -----------------------------------------------------------------------------
// yield_tb.sv    trim-coverage yield over drawn dies, noise on
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module yield_tb;

    localparam real PERIOD      = 20.0;
    localparam int  CYCLE_LIMIT = 200;
    localparam int  CODES       = 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       dec_three;
    logic       dec_one;
    logic [5:0] trim_three;
    logic [5:0] trim_one;
    logic       cal_three;
    logic       cal_one;
    logic       done_three;
    logic       done_one;
    real        inp = 0.9;
    real        inn = 0.9;
    real        vdd = 1.8;

    // -------------------------------------------------------------------------
    // Two dies alike, three votes a bit and one
    // -------------------------------------------------------------------------

    chukar_die #(.VOTES(3)) three (
        .clk   (clk),
        .rst_n (rst_n),
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd),
        .dec   (dec_three),
        .trim  (trim_three),
        .cal   (cal_three),
        .done  (done_three)
    );

    chukar_die #(.VOTES(1)) one (
        .clk   (clk),
        .rst_n (rst_n),
        .inp   (inp),
        .inn   (inn),
        .vdd   (vdd),
        .dec   (dec_one),
        .trim  (trim_one),
        .cal   (cal_one),
        .done  (done_one)
    );

    initial begin
        #(PERIOD / 2);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // -------------------------------------------------------------------------
    // Draws
    // -------------------------------------------------------------------------

    // Each line of the draw file holds the untrimmed offset, the step, a
    // noise seed and the 64 code deviations of the die, in volts at the input.
    real deviation [CODES];

    // the code that a noise-free search ends on
    function automatic int ideal_code();
        int code;
        code = 0;
        for (int position = 5; position >= 0; position--)
            if (three.model.threshold(code | (1 << position), 1'b1) < 0.0)
                code = code | (1 << position);
        return code;
    endfunction

    task automatic set_die(input real offset, input real step, input int seed);
        three.model.offset = offset;
        one.model.offset   = offset;
        three.model.aux_step = -step / three.model.gain_ratio;
        one.model.aux_step   = -step / one.model.gain_ratio;
        for (int code = 0; code < CODES; code++) begin
            three.model.deviation[code] = -deviation[code] / three.model.gain_ratio;
            one.model.deviation[code]   = -deviation[code] / one.model.gain_ratio;
        end
        three.model.seed = seed;
        one.model.seed   = seed + 1000003;
    endtask

    initial begin
        string path;
        string draws;
        int    file;
        int    draw;
        int    seed;
        real   offset;
        real   step;

        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "yield_tb: no +parameters=FILE");
        if (!$value$plusargs("draws=%s", draws))
            $fatal(1, "yield_tb: no +draws=FILE");
        three.model.read_parameters(path);
        one.model.read_parameters(path);
        vdd = three.model.vdd_nominal;

        file = $fopen(draws, "r");
        if (file == 0)
            $fatal(1, "yield_tb: cannot open %s", draws);

        draw = 0;
        while ($fscanf(file, "%f %f %d", offset, step, seed) == 3) begin
            for (int code = 0; code < CODES; code++)
                if ($fscanf(file, "%f", deviation[code]) != 1)
                    $fatal(1, "yield_tb: draw %0d has no deviation for code %0d", draw, code);
            set_die(offset, step, seed);

            // reset, then both searches to done
            rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #1 rst_n = 1'b1;
            three.wait_done(CYCLE_LIMIT);
            one.wait_done(CYCLE_LIMIT);

            $display("draw %0d offset %.6e margin %.6e residual_three %.6e residual_one %.6e code_three %0d code_one %0d ideal %0d",
                     draw, offset,
                     (three.model.threshold(63, 1'b0) < -three.model.threshold(0, 1'b0)
                          ? three.model.threshold(63, 1'b0) : -three.model.threshold(0, 1'b0)),
                     three.model.threshold(trim_three, 1'b0), one.model.threshold(trim_one, 1'b0),
                     trim_three, trim_one, ideal_code());
            draw++;
        end
        if (!$feof(file))
            $fatal(1, "yield_tb: unreadable draw %0d", draw);
        $fclose(file);
        $display("draws = %0d", draw);
        $finish;
    end

endmodule
