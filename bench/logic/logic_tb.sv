// -----------------------------------------------------------------------------
// logic_tb.sv    self-checking testbench of chukar_cal with the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module logic_tb;

    // -------------------------------------------------------------------------
    // Documented timing, in rising edges
    // -------------------------------------------------------------------------

    localparam int RELEASE_EDGES = 3;      // two synchroniser flops, then cal
    localparam int SETTLE_EDGES  = 8;
    localparam int LSB_WAIT      = 5;
    localparam int VOTES         = 3;
    localparam int FINISH_EDGES  = 10;
    localparam int TAIL_EDGES    = 6;
    localparam int HELD_CYCLES   = 200;
    localparam int HOLD_CYCLES   = 400;

    // trial edge of a bit, counted from the rising edge that raises cal
    function automatic int trial_edge(input int position);
        int index;
        index = SETTLE_EDGES;
        for (int upper = 5; upper > position; upper--)
            index += LSB_WAIT + upper + VOTES;
        return index;
    endfunction

    function automatic int first_vote_edge(input int position);
        return trial_edge(position) + LSB_WAIT + position;
    endfunction

    function automatic int final_edge();
        return first_vote_edge(0) + VOTES;
    endfunction

    // -------------------------------------------------------------------------
    // Design and model
    // -------------------------------------------------------------------------

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b1;
    real        inp        = 0.9;
    real        inn        = 0.9;
    real        vdd        = 1.8;
    logic       model_out;
    logic       scripted   = 1'b0;
    logic       script_dec = 1'b0;
    wire        dec;
    logic [5:0] trim;
    logic       cal;
    logic       done;

    always #10 clk = ~clk;

    assign dec = scripted ? script_dec : model_out;

    chukar_model model (
        .vdd   (vdd),
        .vss   (0.0),
        .inp   (inp),
        .inn   (inn),
        .vcal  (0.9),
        .ibias (5.0e-6),
        .clk   (clk),
        .trim0 (trim[0]),
        .trim1 (trim[1]),
        .trim2 (trim[2]),
        .trim3 (trim[3]),
        .trim4 (trim[4]),
        .trim5 (trim[5]),
        .cal   (cal),
        .out   (model_out),
        .outb  ()
    );

    chukar_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Stimulus outside the search
    // -------------------------------------------------------------------------

    // Inputs move on the falling edge, away from the model's rising edge.
    logic wiggle      = 1'b0;
    int   wiggle_seed = 11;
    int   filler_seed = 23;

    always @(negedge clk)
        if (wiggle)
            inp <= ($random(wiggle_seed) & 1) ? 0.96 : 0.84;
        else
            inp <= 0.9;

    // -------------------------------------------------------------------------
    // Tallies
    // -------------------------------------------------------------------------

    int    failures      = 0;
    int    case_failures = 0;
    int    split_votes   = 0;
    int    runs          = 0;
    string case_name;

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
    endtask

    task automatic check(input string what, input bit ok, input string detail);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL  %-34s %-12s %s", case_name, what, detail);
        end
    endtask

    task automatic end_case(input string detail);
        if (case_failures == 0)
            $display("PASS  %-34s %s", case_name, detail);
    endtask

    function automatic bit reset_values();
        return trim === 6'd0 && cal === 1'b0 && done === 1'b0;
    endfunction

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    // -------------------------------------------------------------------------
    // Ideal code and scripted votes
    // -------------------------------------------------------------------------

    // The model decides 1 while the threshold lies below zero.
    function automatic int ideal_code();
        int code;
        code = 0;
        for (int position = 5; position >= 0; position--)
            if (model.threshold(code | (1 << position), 1'b1) < 0.0)
                code |= 1 << position;
        return code;
    endfunction

    // Votes of a bit, first vote in the top bit (3'b110 reads 1, 1, 0).
    logic [2:0] pattern [6];

    function automatic logic majority(input logic [2:0] votes);
        return (votes[2] & votes[1]) | (votes[2] & votes[0]) | (votes[1] & votes[0]);
    endfunction

    function automatic int pattern_code();
        int code;
        code = 0;
        for (int position = 0; position < 6; position++)
            if (majority(pattern[position]))
                code |= 1 << position;
        return code;
    endfunction

    // The scripted vote holds from 1 ns after the rising edge to 2 ns before
    // the next one, and its complement fills the gap. A capture on the rising
    // edge instead of the falling edge then reads the wrong value.
    task automatic drive(input int index);
        bit vote_cycle;
        bit value;

        if (!scripted)
            return;
        vote_cycle = 1'b0;
        for (int position = 0; position < 6; position++)
            for (int vote = 0; vote < VOTES; vote++)
                if (index == first_vote_edge(position) + vote) begin
                    vote_cycle = 1'b1;
                    value      = pattern[position][2 - vote];
                end
        if (vote_cycle) begin
            script_dec <= #1  value;
            script_dec <= #18 !value;
        end else
            script_dec <= #1 $random(filler_seed) & 1;
    endtask

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    task automatic assert_reset(input real phase);
        @(posedge clk);
        #(phase) rst_n = 1'b0;
        #1 check("async reset", reset_values(),
                 $sformatf("trim %b cal %b done %b 1 ns after rst_n fell", trim, cal, done));
    endtask

    task automatic release_reset(input real phase);
        @(posedge clk);
        #(phase) rst_n = 1'b1;
    endtask

    // outputs at their reset values on every falling edge while rst_n is low
    task automatic hold_reset(input int cycles);
        bit   held;
        int   toggles;
        logic last;

        held    = 1'b1;
        toggles = 0;
        last    = dec;
        wiggle  = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            if (!reset_values())
                held = 1'b0;
            if (dec !== last)
                toggles++;
            last = dec;
        end
        wiggle = 1'b0;
        check("reset held", held, $sformatf("outputs left reset values within %0d cycles", cycles));
        check("stimulus", toggles > 0, "decisions never toggled while reset was held");
    endtask

    // -------------------------------------------------------------------------
    // Calibration follower and vote scoreboard
    // -------------------------------------------------------------------------

    // Follows one calibration from reset release, cycle by cycle on the
    // falling edges, against the documented timing. The three votes of a bit
    // are read at the dec pin on the falling edges where chukar_cal captures
    // them, and the kept bit is compared with their majority. Stops after the
    // falling edge that follows rising edge 'stop' (counted from cal rising),
    // or runs to a few cycles past done when stop is negative.
    task automatic follow(input int stop, output int code);
        int         elapsed;
        int         index;
        int         last;
        int         position;
        int         resolved;
        int         done_index;
        bit         release_ok;
        bit         sequence_ok;
        bit         done_fell;
        string      sequence_detail;
        logic       cal_before;
        logic       cal_after;
        logic [5:0] trim_after;
        logic [5:0] kept;
        logic [5:0] expected_trim;
        logic       expected_cal;
        logic [2:0] votes;

        code = -1;
        runs++;

        // release to cal
        elapsed    = 0;
        release_ok = 1'b1;
        do begin
            @(posedge clk);
            elapsed++;
            drive(-1);
            @(negedge clk);
            if (cal !== 1'b1 && !reset_values())
                release_ok = 1'b0;
        end while (cal !== 1'b1 && elapsed < 4 * RELEASE_EDGES);
        check("release", release_ok && cal === 1'b1 && elapsed == RELEASE_EDGES,
              $sformatf("cal rose on rising edge %0d after release, expected %0d",
                        cal === 1'b1 ? elapsed : -1, RELEASE_EDGES));
        if (cal !== 1'b1)
            return;

        // search and finish
        last            = (stop >= 0) ? stop : final_edge() + FINISH_EDGES + TAIL_EDGES;
        kept            = 6'd0;
        votes           = 3'b000;
        position        = 5;
        done_index      = -1;
        done_fell       = 1'b0;
        sequence_ok     = 1'b1;
        sequence_detail = "";
        cal_before      = 1'bx;
        cal_after       = 1'bx;
        trim_after      = 6'bx;

        for (index = 0; index <= last; index++) begin
            if (index > 0) begin
                @(posedge clk);
                drive(index);
                @(negedge clk);
            end

            // vote capture
            if (index >= first_vote_edge(position) && index < first_vote_edge(position) + VOTES)
                votes[2 - (index - first_vote_edge(position))] = dec;

            // bit resolved on this edge
            if (index == first_vote_edge(position) + VOTES && index <= final_edge()) begin
                resolved = position;
                check($sformatf("vote bit %0d", resolved), trim[resolved] === majority(votes),
                      $sformatf("votes %b, majority %b, kept %b", votes, majority(votes),
                                trim[resolved]));
                if (votes != 3'b000 && votes != 3'b111)
                    split_votes++;
                kept[resolved] = trim[resolved];
                votes          = 3'b000;
                if (position > 0)
                    position--;
            end

            // expected outputs
            if (index < trial_edge(5)) begin
                expected_trim = 6'd0;
                expected_cal  = 1'b1;
            end else if (index < final_edge()) begin
                expected_trim = kept | (6'd1 << position);
                expected_cal  = 1'b1;
            end else begin
                expected_trim = kept;
                expected_cal  = 1'b0;
            end
            if (sequence_ok && (trim !== expected_trim || cal !== expected_cal)) begin
                sequence_ok     = 1'b0;
                sequence_detail = $sformatf("edge %0d: trim %b cal %b, expected trim %b cal %b",
                                            index, trim, cal, expected_trim, expected_cal);
            end

            // cal edge and done
            if (index == final_edge() - 1)
                cal_before = cal;
            if (index == final_edge()) begin
                cal_after  = cal;
                trim_after = trim;
            end
            if (done === 1'b1 && done_index < 0)
                done_index = index;
            if (done_index >= 0 && done !== 1'b1)
                done_fell = 1'b1;
        end

        check("sequence", sequence_ok, sequence_detail);
        if (stop >= 0)
            return;

        check("cal edge", cal_before === 1'b1 && cal_after === 1'b0 && trim_after === trim,
              $sformatf("cal %b then %b on edge %0d, trim %b there and %b at the end",
                        cal_before, cal_after, final_edge(), trim_after, trim));
        check("done", done_index == final_edge() + FINISH_EDGES && !done_fell,
              $sformatf("done rose on edge %0d, %0d after cal fell, expected %0d%s",
                        done_index, done_index - final_edge(), FINISH_EDGES,
                        done_fell ? ", then fell" : ""));
        code = trim;
    endtask

    // -------------------------------------------------------------------------
    // Case runners
    // -------------------------------------------------------------------------

    real phase = 3.0;

    // new calibration, release phase alternating between both clock halves
    task automatic calibrate(output int code);
        phase = (phase == 3.0) ? 14.0 : 3.0;
        assert_reset(phase);
        repeat (2) @(posedge clk);
        release_reset(phase);
        follow(-1, code);
    endtask

    task automatic exact_case(input string name, input real offset);
        int code;
        int ideal;

        begin_case(name);
        model.offset    = offset;
        model.noise_rms = 0.0;
        ideal           = ideal_code();
        calibrate(code);
        check("code", code == ideal, $sformatf("offset %8.3f mV: code %0d, ideal %0d",
                                               offset * 1e3, code, ideal));
        end_case($sformatf("offset %8.3f mV  code %2d  ideal %2d", offset * 1e3, code, ideal));
    endtask

    task automatic saturation_case(input string name, input real offset, input int expected);
        int code;

        begin_case(name);
        model.offset    = offset;
        model.noise_rms = 0.0;
        calibrate(code);
        check("code", code == expected && ideal_code() == expected,
              $sformatf("offset %8.3f mV: code %0d, ideal %0d, expected %0d",
                        offset * 1e3, code, ideal_code(), expected));
        end_case($sformatf("offset %8.3f mV  code %2d  done rose", offset * 1e3, code));
    endtask

    // offset so that the calibrating threshold of 'tie' is exactly zero
    task automatic tie_case(input int tie, input int seed, input real rms);
        int code;
        int ideal;

        begin_case($sformatf("tie code %0d seed %0d", tie, seed));
        model.noise_rms = 0.0;
        model.offset    = 0.0;
        model.offset    = -model.threshold(tie, 1'b1);
        ideal           = ideal_code();
        model.seed      = seed;
        model.noise_rms = rms;
        calibrate(code);
        model.noise_rms = 0.0;
        check("code", code >= 0 && distance(code, ideal) <= 1,
              $sformatf("code %0d, ideal %0d without noise", code, ideal));
        end_case($sformatf("noise %3.0f uV  code %2d  ideal %2d", rms * 1e6, code, ideal));
    endtask

    task automatic scripted_case(input string name);
        int code;

        begin_case(name);
        scripted = 1'b1;
        calibrate(code);
        scripted = 1'b0;
        check("code", code == pattern_code(),
              $sformatf("code %0d, majority code %0d", code, pattern_code()));
        end_case($sformatf("code %2d  majority code %2d", code, pattern_code()));
    endtask

    // Resets the search after rising edge 'stop', holds reset, then runs a
    // whole calibration on a second offset.
    task automatic rereset_case(input int stop, input real first, input real second);
        int code;
        int ideal;

        begin_case($sformatf("re-reset after edge %0d", stop));
        model.noise_rms = 0.0;
        model.offset    = first;
        phase = (phase == 3.0) ? 14.0 : 3.0;
        assert_reset(phase);
        repeat (2) @(posedge clk);
        release_reset(phase);
        follow(stop, code);
        #3 rst_n = 1'b0;
        #1 check("async reset", reset_values(),
                 $sformatf("trim %b cal %b done %b 1 ns after rst_n fell", trim, cal, done));
        hold_reset(20);
        model.offset = second;
        ideal        = ideal_code();
        release_reset(phase);
        follow(-1, code);
        check("code", code == ideal, $sformatf("offset %8.3f mV: code %0d, ideal %0d",
                                               second * 1e3, code, ideal));
        end_case($sformatf("then offset %7.3f mV  code %2d  ideal %2d", second * 1e3, code, ideal));
    endtask

    // reset again after the first synchroniser edge, before cal rises
    task automatic synchroniser_case(input real offset);
        int code;
        int ideal;

        begin_case("reset pulse in synchroniser");
        model.noise_rms = 0.0;
        model.offset    = offset;
        ideal           = ideal_code();
        assert_reset(3.0);
        repeat (2) @(posedge clk);
        release_reset(3.0);
        @(posedge clk);
        #5 rst_n = 1'b0;
        #1 check("async reset", reset_values(),
                 $sformatf("trim %b cal %b done %b 1 ns after rst_n fell", trim, cal, done));
        hold_reset(10);
        release_reset(14.0);
        follow(-1, code);
        check("code", code == ideal, $sformatf("offset %8.3f mV: code %0d, ideal %0d",
                                               offset * 1e3, code, ideal));
        end_case($sformatf("offset %8.3f mV  code %2d  ideal %2d", offset * 1e3, code, ideal));
    endtask

    // Decisions toggle after done, first from the model on moving inputs,
    // then scripted.
    task automatic hold_case(input real offset);
        int   code;
        int   toggles;
        bit   held;
        logic last;

        begin_case("hold after done");
        model.noise_rms = 0.0;
        model.offset    = offset;
        calibrate(code);
        held    = 1'b1;
        toggles = 0;
        last    = dec;
        for (int cycle = 0; cycle < 2 * HOLD_CYCLES; cycle++) begin
            wiggle   = cycle < HOLD_CYCLES;
            scripted = cycle >= HOLD_CYCLES;
            @(posedge clk);
            drive(-1);
            @(negedge clk);
            if (trim !== code || cal !== 1'b0 || done !== 1'b1)
                held = 1'b0;
            if (dec !== last)
                toggles++;
            last = dec;
        end
        wiggle   = 1'b0;
        scripted = 1'b0;
        check("hold", held, $sformatf("trim, cal or done moved after done, code %0d", code));
        check("stimulus", toggles > 0, "decisions never toggled after done");
        end_case($sformatf("code %2d held for %0d cycles, %0d decision changes",
                           code, 2 * HOLD_CYCLES, toggles));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    int   code;
    real  offset;
    int   ties [6] = '{1, 21, 27, 32, 40, 63};
    int   start_runs;
    int   start_splits;

    initial begin
        $display("logic_tb  step %.4f mV, reach %.2f to %.2f mV", model.step() * 1e3,
                 -model.threshold(63, 1'b1) * 1e3 + model.offset * 1e3,
                 -model.threshold(1, 1'b1) * 1e3 + model.offset * 1e3);

        // reset held from power-up
        begin_case("reset held at power-up");
        #5 rst_n = 1'b0;
        #1 check("async reset", reset_values(),
                 $sformatf("trim %b cal %b done %b 1 ns after rst_n fell", trim, cal, done));
        hold_reset(HELD_CYCLES);
        end_case($sformatf("%0d cycles with decisions toggling", HELD_CYCLES));

        // timing of one calibration
        begin_case("timing");
        model.offset = 0.0;
        repeat (2) @(posedge clk);
        release_reset(3.0);
        follow(-1, code);
        end_case($sformatf("cal on edge %0d after release, cal low and code %0d on edge %0d, done on edge %0d",
                           RELEASE_EDGES, code, final_edge(), final_edge() + FINISH_EDGES));

        // across the reach, noise off
        for (offset = -45.1e-3; offset < 45.0e-3; offset += 0.7e-3)
            exact_case("sweep", offset);

        // beyond the reach
        saturation_case("beyond reach, low",  -36.0e-3, 63);
        saturation_case("beyond reach, low",  -50.0e-3, 63);
        saturation_case("beyond reach, low", -120.0e-3, 63);
        saturation_case("beyond reach, high",  36.0e-3,  0);
        saturation_case("beyond reach, high",  50.0e-3,  0);
        saturation_case("beyond reach, high", 120.0e-3,  0);

        // code table off the straight line
        for (int code_index = 0; code_index < 64; code_index++)
            model.deviation[code_index] = model.aux_step * 0.45 *
                                          (($random(filler_seed) % 1000) / 1000.0);
        for (offset = -30.3e-3; offset < 31.0e-3; offset += 6.1e-3)
            exact_case("deviation table", offset);
        for (int code_index = 0; code_index < 64; code_index++)
            model.deviation[code_index] = 0.0;

        // ties under noise
        start_runs   = runs;
        start_splits = split_votes;
        foreach (ties[tie])
            for (int seed = 1; seed <= 4; seed++)
                tie_case(ties[tie], seed, 300e-6);
        begin_case("ties split votes");
        check("coverage", split_votes > start_splits,
              "no tie run split the votes of a bit");
        end_case($sformatf("%0d split bits in %0d runs", split_votes - start_splits,
                           runs - start_runs));

        // scripted votes
        foreach (pattern[position])
            pattern[position] = 3'b110;
        scripted_case("scripted 1,1,0");
        foreach (pattern[position])
            pattern[position] = 3'b001;
        scripted_case("scripted 0,0,1");
        pattern[5] = 3'b110; pattern[4] = 3'b001; pattern[3] = 3'b101;
        pattern[2] = 3'b010; pattern[1] = 3'b011; pattern[0] = 3'b100;
        scripted_case("scripted mixed");
        pattern[5] = 3'b001; pattern[4] = 3'b110; pattern[3] = 3'b010;
        pattern[2] = 3'b101; pattern[1] = 3'b100; pattern[0] = 3'b011;
        scripted_case("scripted mixed, inverted");

        // re-reset at every stage of the search
        synchroniser_case(16.6e-3);
        rereset_case(2,                                 11.3e-3, -7.9e-3);
        rereset_case(first_vote_edge(5) + 1,             11.3e-3, -7.9e-3);
        rereset_case(first_vote_edge(3),                -21.7e-3, 17.2e-3);
        rereset_case(first_vote_edge(0) + 2,              4.4e-3, -2.6e-3);
        rereset_case(final_edge(),                      -30.5e-3, 29.1e-3);
        rereset_case(final_edge() + 5,                   25.0e-3,  0.3e-3);
        rereset_case(final_edge() + FINISH_EDGES + 3,    -1.2e-3, 13.8e-3);

        // code held after done
        hold_case(7.3e-3);

        $display("logic_tb  %0d calibrations, %0d split bits", runs, split_votes);
        $display("failures = %0d", failures);
        $finish(0);
    end

    // guard on simulated time, never reached by a passing run
    initial begin
        #5ms;
        $fatal(1, "logic_tb: simulated time limit reached");
    end

endmodule
