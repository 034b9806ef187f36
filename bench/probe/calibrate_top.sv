// -----------------------------------------------------------------------------
// calibrate_top.sv    calibration logic and residual probes in one model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice 45 crashes with two d_cosim instances in one deck, so the
// calibrate bench runs chukar_cal and its measurement engines as one model.
module calibrate_top (
    input  logic [2:0]  inputs,
    output logic [31:0] outputs
);

    logic               clk;
    logic               rst_n;
    logic               dec;
    logic [5:0]         trim;
    logic               cal;
    logic               done;
    logic [4:0]         after_done;
    logic               go_a;
    logic               go_b;
    logic               ripple_on;
    logic signed [12:0] code_a;
    logic signed [8:0]  code_b;
    logic               finished_a;
    logic               finished_b;
    logic               fault_a;
    logic               fault_b;

    assign {clk, rst_n, dec} = inputs;
    assign outputs = {trim, cal, done, ripple_on, finished_b, code_a, code_b};

    chukar_cal core (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Measurement sequence
    // -------------------------------------------------------------------------

    // Engine a starts 4 cycles after done and takes 12 decisions. The ripple
    // is switched on two cycles before engine b, so its own first step has
    // settled when engine b bisects odd and even decisions about engine a.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            after_done <= '0;
        else if (done && after_done != '1)
            after_done <= after_done + 1'b1;

    assign go_a      = done && after_done >= 5'd4;
    assign ripple_on = done && after_done >= 5'd17;
    assign go_b      = done && after_done >= 5'd19;

    // -------------------------------------------------------------------------
    // Engines
    // -------------------------------------------------------------------------

    // residual threshold, +-4095 steps
    bisection #(
        .WIDTH     (13),
        .DECISIONS (12),
        .SPLIT     (0)
    ) engine_a (
        .clk      (clk),
        .go       (go_a),
        .dec      (dec),
        .code     (code_a),
        .finished (finished_a),
        .fault    (fault_a)
    );

    // ripple shift of odd and even decisions, +-255 steps
    bisection #(
        .WIDTH     (9),
        .DECISIONS (8),
        .SPLIT     (1)
    ) engine_b (
        .clk      (clk),
        .go       (go_b),
        .dec      (dec),
        .code     (code_b),
        .finished (finished_b),
        .fault    (fault_b)
    );

endmodule
