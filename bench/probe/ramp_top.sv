// -----------------------------------------------------------------------------
// ramp_top.sv    calibration logic, bisection and staircase in one model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ngspice 45 crashes with two d_cosim instances in one deck, so the ramp
// bench runs chukar_cal, the bisection and the staircase as one model. The
// output vector must stay within 32 bits: a 35-bit vector reached the deck
// shifted by three bits. ramp_on is therefore the only flag, high from the
// first level to the end of the staircase.
module ramp_top (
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
    logic signed [12:0] code_a;
    logic               finished_a;
    logic               fault_a;
    logic signed [10:0] level;
    logic               active;
    logic               ramp_done;
    logic               ramp_on;

    assign {clk, rst_n, dec} = inputs;
    assign ramp_on = active && !ramp_done;
    assign outputs = {trim, cal, ramp_on, code_a, level};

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

    // engine a from 4 cycles after done, as in the calibrate bench
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            after_done <= '0;
        else if (done && after_done != '1)
            after_done <= after_done + 1'b1;

    assign go_a = done && after_done >= 5'd4;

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

    // +-639 units about the bisected threshold, fine within +-63
    staircase #(
        .WIDTH  (11),
        .SPAN   (639),
        .NEAR   (63),
        .FINE   (2),
        .COARSE (8)
    ) ramp (
        .clk      (clk),
        .go       (finished_a),
        .level    (level),
        .active   (active),
        .finished (ramp_done)
    );

endmodule
