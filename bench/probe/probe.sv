// -----------------------------------------------------------------------------
// probe.sv    two bisection engines behind d_cosim vectors
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module probe (
    input  logic [3:0]  inputs,
    output logic [29:0] outputs
);

    logic               clk;
    logic               dec;
    logic               go_a;
    logic               go_b;
    logic signed [15:0] code_a;
    logic signed [11:0] code_b;
    logic               finished_a;
    logic               finished_b;
    logic               fault_a;
    logic               fault_b;

    // d_cosim puts the first node of an instance list on the vector's MSB,
    // so the deck lists clk, dec, go_a, go_b and then fault, finished,
    // code_a[15] .. code_a[0], code_b[11] .. code_b[0].
    assign {clk, dec, go_a, go_b} = inputs;

    // -------------------------------------------------------------------------
    // Engines
    // -------------------------------------------------------------------------

    // single threshold
    bisection #(
        .WIDTH     (16),
        .DECISIONS (15),
        .SPLIT     (0)
    ) engine_a (
        .clk      (clk),
        .go       (go_a),
        .dec      (dec),
        .code     (code_a),
        .finished (finished_a),
        .fault    (fault_a)
    );

    // odd and even decisions apart
    bisection #(
        .WIDTH     (12),
        .DECISIONS (11),
        .SPLIT     (1)
    ) engine_b (
        .clk      (clk),
        .go       (go_b),
        .dec      (dec),
        .code     (code_b),
        .finished (finished_b),
        .fault    (fault_b)
    );

    // -------------------------------------------------------------------------
    // Output packing
    // -------------------------------------------------------------------------

    assign outputs = {fault_a | fault_b, finished_a | finished_b, code_a, code_b};

endmodule
