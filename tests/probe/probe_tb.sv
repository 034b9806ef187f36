// -----------------------------------------------------------------------------
// probe_tb.sv    self-checking testbench of bisection, probe, staircase
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module probe_tb;

    // -------------------------------------------------------------------------
    // Clock and tallies
    // -------------------------------------------------------------------------

    localparam int TIMEOUT = 200;

    logic clk = 1'b0;
    int   passed = 0;
    int   failed = 0;

    always #10 clk = ~clk;

    function automatic int distance(input int a, input int b);
        return (a > b) ? a - b : b - a;
    endfunction

    task automatic check(input string name, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("PASS  %-28s %s", name, detail);
        end else begin
            failed++;
            $display("FAIL  %-28s %s", name, detail);
        end
    endtask

    // -------------------------------------------------------------------------
    // Single engine and its comparator
    // -------------------------------------------------------------------------

    logic               single_go      = 1'b0;
    logic               single_dec     = 1'b0;
    logic               single_garble  = 1'b0;
    int                 single_threshold;
    logic signed [15:0] single_code;
    logic               single_finished;
    logic               single_fault;

    bisection #(.WIDTH(16), .DECISIONS(15), .SPLIT(0)) single (
        .clk      (clk),
        .go       (single_go),
        .dec      (single_dec),
        .code     (single_code),
        .finished (single_finished),
        .fault    (single_fault)
    );

    // decision 1 ns after the rising edge
    always @(posedge clk)
        single_dec <= #1 single_garble ? 1'bx : (int'(single_code) > single_threshold);

    // -------------------------------------------------------------------------
    // Split engine and its comparator
    // -------------------------------------------------------------------------

    logic               split_go      = 1'b0;
    logic               split_dec     = 1'b0;
    logic               split_garble  = 1'b0;
    logic               split_parity  = 1'b0;
    int                 split_even;
    int                 split_odd;
    logic signed [11:0] split_code;
    logic               split_finished;
    logic               split_fault;

    bisection #(.WIDTH(12), .DECISIONS(11), .SPLIT(1)) split (
        .clk      (clk),
        .go       (split_go),
        .dec      (split_dec),
        .code     (split_code),
        .finished (split_finished),
        .fault    (split_fault)
    );

    // The threshold alternates on every rising edge, starting with the even
    // one on the first rising edge after go.
    always @(posedge clk) begin
        if (!split_go)
            split_parity = 1'b0;
        split_dec <= #1 split_garble ? 1'bz :
                     (int'(split_code) > (split_parity ? split_odd : split_even));
        if (split_go)
            split_parity = ~split_parity;
    end

    // -------------------------------------------------------------------------
    // Probe top and its comparator
    // -------------------------------------------------------------------------

    logic        probe_go_a   = 1'b0;
    logic        probe_go_b   = 1'b0;
    logic        probe_dec    = 1'b0;
    logic        probe_garble = 1'b0;
    logic        probe_parity = 1'b0;
    logic [29:0] outputs;
    int          probe_threshold;
    int          probe_even;
    int          probe_odd;

    probe probe_top (
        .inputs  ({clk, probe_dec, probe_go_a, probe_go_b}),
        .outputs (outputs)
    );

    // fields by bit position alone
    wire               probe_fault    = outputs[29];
    wire               probe_finished = outputs[28];
    wire signed [15:0] probe_code_a   = outputs[27:12];
    wire signed [11:0] probe_code_b   = outputs[11:0];

    always @(posedge clk) begin
        if (!probe_go_b)
            probe_parity = 1'b0;
        if (probe_garble)
            probe_dec <= #1 1'bx;
        else if (probe_go_a)
            probe_dec <= #1 (int'(probe_code_a) > probe_threshold);
        else
            probe_dec <= #1 (int'(probe_code_b) > (probe_parity ? probe_odd : probe_even));
        if (probe_go_b)
            probe_parity = ~probe_parity;
    end

    // -------------------------------------------------------------------------
    // Staircase
    // -------------------------------------------------------------------------

    logic               stair_go = 1'b0;
    logic signed [10:0] stair_level;
    logic               stair_active;
    logic               stair_finished;

    staircase #(.WIDTH(11), .SPAN(639), .NEAR(63), .FINE(2), .COARSE(8)) stair (
        .clk      (clk),
        .go       (stair_go),
        .level    (stair_level),
        .active   (stair_active),
        .finished (stair_finished)
    );

    // -------------------------------------------------------------------------
    // Case runners
    // -------------------------------------------------------------------------

    // go rises just after a falling edge, so the first decision read is
    // taken on the code of the idle engine
    task automatic run_single(input string name, input int threshold,
                              input int expected, input int tolerance);
        int edges = 0;

        single_threshold = threshold;
        @(negedge clk) #1 single_go = 1'b1;
        while (!single_finished && edges < TIMEOUT) begin
            @(negedge clk) #1;
            edges++;
        end
        check(name,
              single_finished && edges == 15 && !single_fault &&
              distance(int'(single_code), expected) <= tolerance,
              $sformatf("threshold %0d, code %0d after %0d decisions",
                        threshold, single_code, edges));

        @(negedge clk) #1 single_go = 1'b0;
        @(negedge clk) #1;
    endtask

    task automatic run_split(input string name, input int even, input int odd,
                             input int expected_even, input int expected_odd);
        int edges = 0;
        int first;
        int second;
        int third;

        split_even = even;
        split_odd  = odd;
        @(negedge clk) #1 split_go = 1'b1;
        while (!split_finished && edges < TIMEOUT) begin
            @(negedge clk) #1;
            edges++;
        end
        first = int'(split_code);
        @(negedge clk) #1 second = int'(split_code);
        @(negedge clk) #1 third  = int'(split_code);
        check(name,
              split_finished && edges == 22 && !split_fault &&
              distance(first, expected_even) <= 1 &&
              distance(second, expected_odd) <= 1 && third == first,
              $sformatf("even %0d -> %0d, odd %0d -> %0d, after %0d decisions",
                        even, first, odd, second, edges));

        @(negedge clk) #1 split_go = 1'b0;
        @(negedge clk) #1;
    endtask

    // Every level from the first to the last is taken once, one a cycle.
    int stair_levels [512];

    task automatic run_staircase();
        int  count = 0;
        int  edges = 0;
        int  peak = 0;
        int  wrong = 0;
        int  step;
        int  expected;
        bit  held;

        @(negedge clk) #1 stair_go = 1'b1;
        while (!stair_finished && edges < 2 * TIMEOUT + 100) begin
            @(negedge clk) #1;
            if (stair_active && !stair_finished && count < 512) begin
                stair_levels[count] = int'(stair_level);
                count++;
            end
            edges++;
        end

        for (int i = 1; i < count; i++) begin
            if (stair_levels[i] > stair_levels[peak])
                peak = i;
            step = stair_levels[i] - stair_levels[i - 1];
            if (i <= peak || step > 0)
                expected = (stair_levels[i - 1] >= -63 && stair_levels[i - 1] < 63) ? 2 : 8;
            else
                expected = (stair_levels[i - 1] > -63 && stair_levels[i - 1] <= 63) ? -2 : -8;
            wrong += (step != expected);
        end
        check("staircase levels",
              count == 415 && stair_levels[0] == -639 && stair_levels[peak] == 639 &&
              peak == 207 && stair_levels[414] == -639 && wrong == 0,
              $sformatf("%0d levels, first %0d, peak %0d at %0d, last %0d, %0d wrong steps",
                        count, stair_levels[0], stair_levels[peak], peak,
                        stair_levels[count - 1], wrong));

        held = 1'b1;
        repeat (5) begin
            @(negedge clk) #1;
            held &= stair_finished && stair_level == -639;
        end
        @(negedge clk) #1 stair_go = 1'b0;
        @(negedge clk) #1;
        check("staircase holds, go low clears",
              held && stair_level == 0 && !stair_active && !stair_finished,
              $sformatf("level %0d, active %b, finished %b", stair_level, stair_active,
                        stair_finished));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin : cases
        int  edges;
        int  first;
        int  second;
        bit  idle;

        repeat (2) @(negedge clk);

        // known thresholds
        run_single("single +1234",         1234,   1234, 1);
        run_single("single -20000",        -20000, -20000, 1);
        run_single("single +1",            1,      1, 1);

        // clamp outside the range
        run_single("single above range",   40000,  32767, 0);
        run_single("single below range",   -40000, -32767, 0);

        // alternate thresholds in both orders
        run_split("split odd +300 even -500",  -500, 300,  -500, 300);
        run_split("split odd -500 even +300",  300,  -500, 300,  -500);
        run_split("split outside range",       3000, -3000, 2047, -2047);

        // staircase through +-639 units and back
        run_staircase();

        // go low keeps the engines idle
        idle = 1'b1;
        single_threshold = -700;
        split_even       = 700;
        split_odd        = -700;
        repeat (40) begin
            @(negedge clk) #1;
            idle &= (single_code == 0) && !single_finished &&
                    (split_code == 0) && !split_finished;
        end
        check("go low holds zero", idle,
              $sformatf("codes %0d and %0d after 40 cycles", single_code, split_code));

        // probe packing, single engine
        probe_threshold = -4321;
        @(negedge clk) #1 probe_go_a = 1'b1;
        edges = 0;
        while (!probe_finished && edges < TIMEOUT) begin
            @(negedge clk) #1;
            edges++;
        end
        check("probe code_a -4321",
              probe_finished && edges == 15 && !probe_fault &&
              distance(int'(probe_code_a), -4321) <= 1 && probe_code_b == 0,
              $sformatf("code_a %0d, code_b %0d after %0d decisions",
                        probe_code_a, probe_code_b, edges));
        @(negedge clk) #1 probe_go_a = 1'b0;
        @(negedge clk) #1;
        check("probe idle after go_a", outputs == 30'd0,
              $sformatf("outputs %h", outputs));

        // probe packing, split engine
        probe_even = 900;
        probe_odd  = -37;
        @(negedge clk) #1 probe_go_b = 1'b1;
        edges = 0;
        while (!probe_finished && edges < TIMEOUT) begin
            @(negedge clk) #1;
            edges++;
        end
        first = int'(probe_code_b);
        @(negedge clk) #1 second = int'(probe_code_b);
        check("probe code_b even +900 odd -37",
              probe_finished && edges == 22 && !probe_fault &&
              distance(first, 900) <= 1 && distance(second, -37) <= 1 &&
              probe_code_a == 0,
              $sformatf("even %0d, odd %0d, code_a %0d after %0d decisions",
                        first, second, probe_code_a, edges));
        @(negedge clk) #1 probe_go_b = 1'b0;
        @(negedge clk) #1;

        // unknown decisions must raise fault
        single_threshold = 100;
        @(negedge clk) #1 single_go = 1'b1;
        repeat (5) @(negedge clk);
        single_garble = 1'b1;
        repeat (2) @(negedge clk);
        single_garble = 1'b0;
        repeat (12) @(negedge clk);
        #1 single_go = 1'b0;
        repeat (2) @(negedge clk);
        check("single x on dec", single_fault === 1'b1,
              $sformatf("fault %b after go fell", single_fault));

        split_even = 100;
        split_odd  = 100;
        @(negedge clk) #1 split_go = 1'b1;
        repeat (3) @(negedge clk);
        split_garble = 1'b1;
        repeat (2) @(negedge clk);
        split_garble = 1'b0;
        repeat (20) @(negedge clk);
        #1 split_go = 1'b0;
        check("split z on dec", split_fault === 1'b1,
              $sformatf("fault %b", split_fault));

        probe_threshold = 0;
        @(negedge clk) #1 probe_go_a = 1'b1;
        repeat (4) @(negedge clk);
        probe_garble = 1'b1;
        repeat (2) @(negedge clk);
        probe_garble = 1'b0;
        #1 probe_go_a = 1'b0;
        @(negedge clk) #1;
        check("probe x on dec", probe_fault === 1'b1 && outputs[28:0] == 29'd0,
              $sformatf("outputs %h", outputs));

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed > 0 ? 1 : 0);
    end

endmodule
