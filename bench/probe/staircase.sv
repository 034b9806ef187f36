// -----------------------------------------------------------------------------
// staircase.sv    slow staircase up and down through a threshold
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Levels are odd multiples of one unit, so that the fine steps straddle the
// threshold symmetrically and a comparator without memory flips halfway
// between the two levels nearest to it.
module staircase #(
    parameter int WIDTH  = 11,
    parameter int SPAN   = 639,
    parameter int NEAR   = 63,
    parameter int FINE   = 2,
    parameter int COARSE = 8
) (
    input  logic                    clk,
    input  logic                    go,
    output logic signed [WIDTH-1:0] level,
    output logic                    active,
    output logic                    finished
);

    localparam logic signed [WIDTH-1:0] TOP    = WIDTH'(SPAN);
    localparam logic signed [WIDTH-1:0] EDGE   = WIDTH'(NEAR);
    localparam logic signed [WIDTH-1:0] SMALL  = WIDTH'(FINE);
    localparam logic signed [WIDTH-1:0] LARGE  = WIDTH'(COARSE);

    logic rising;

    initial begin
        level    = '0;
        active   = 1'b0;
        finished = 1'b0;
        rising   = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Steps
    // -------------------------------------------------------------------------

    // Levels change on the falling edge, as the bisection engines' codes do,
    // so each level is decided on the next rising edge.
    always @(negedge clk) begin
        if (go !== 1'b1) begin
            level    <= '0;
            active   <= 1'b0;
            finished <= 1'b0;
            rising   <= 1'b1;
        end else if (!active) begin
            level  <= -TOP;
            active <= 1'b1;
        end else if (finished) begin
            level <= level;
        end else if (rising) begin
            if (level >= TOP) begin
                rising <= 1'b0;
                level  <= level - LARGE;
            end else if (level >= -EDGE && level < EDGE)
                level <= level + SMALL;
            else
                level <= level + LARGE;
        end else begin
            if (level <= -TOP)
                finished <= 1'b1;
            else if (level > -EDGE && level <= EDGE)
                level <= level - SMALL;
            else
                level <= level - LARGE;
        end
    end

endmodule
