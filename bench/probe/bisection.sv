// -----------------------------------------------------------------------------
// bisection.sv    tracking bisection of a comparator threshold
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module bisection #(
    parameter int WIDTH     = 16,
    parameter int DECISIONS = 15,
    parameter bit SPLIT     = 0
) (
    input  logic                    clk,
    input  logic                    go,
    input  logic                    dec,
    output logic signed [WIDTH-1:0] code,
    output logic                    finished,
    output logic                    fault
);

    // -------------------------------------------------------------------------
    // Estimates
    // -------------------------------------------------------------------------

    localparam int                      LANES = SPLIT ? 2 : 1;
    localparam int                      TOTAL = LANES * DECISIONS;
    localparam logic signed [WIDTH-1:0] FIRST = WIDTH'(1) <<< (WIDTH - 2);

    logic signed [WIDTH-1:0] estimate [LANES];
    logic signed [WIDTH-1:0] step     [LANES];
    int unsigned             taken;

    initial begin
        for (int i = 0; i < LANES; i++) begin
            estimate[i] = '0;
            step[i]     = FIRST;
        end
        taken    = 0;
        code     = '0;
        finished = 1'b0;
        fault    = 1'b0;
    end

    // -------------------------------------------------------------------------
    // Decisions
    // -------------------------------------------------------------------------

    // Every falling edge reads the decision that the comparator made on the
    // preceding rising edge. The code then applied is always the estimate of
    // the next decision's parity, which in split mode keeps alternating
    // after the search has finished.
    always @(negedge clk) begin : search
        int                      lane;
        logic signed [WIDTH-1:0] moved;

        if (go !== 1'b1) begin
            for (int i = 0; i < LANES; i++) begin
                estimate[i] <= '0;
                step[i]     <= FIRST;
            end
            taken    <= 0;
            code     <= '0;
            finished <= 1'b0;
        end else begin
            lane = SPLIT ? int'(taken[0]) : 0;

            if (!finished) begin

                // threshold below the code when dec is 1
                if (dec === 1'b1)
                    moved = estimate[lane] - step[lane];
                else if (dec === 1'b0)
                    moved = estimate[lane] + step[lane];
                else begin
                    moved = estimate[lane];
                    fault <= 1'b1;
                end

                estimate[lane] <= moved;
                step[lane]     <= step[lane] >>> 1;
                if (taken + 1 == TOTAL)
                    finished <= 1'b1;
                code <= SPLIT ? estimate[1 - lane] : moved;

            end else if (SPLIT) begin
                code <= estimate[1 - lane];
            end

            taken <= taken + 1;
        end
    end

endmodule
