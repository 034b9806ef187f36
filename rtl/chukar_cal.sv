// -----------------------------------------------------------------------------
// chukar_cal.sv    power-up offset calibration sequencer
// -----------------------------------------------------------------------------

// VOTES is 3 in the product. The model's yield record also builds it with
// one vote a bit, to show what the vote buys.
module chukar_cal #(
    parameter int VOTES = 3
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dec,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

    // -------------------------------------------------------------------------
    // Cycle counts
    // -------------------------------------------------------------------------

    localparam logic [3:0] SETTLE_CYCLES = 4'd8;
    localparam logic [3:0] FINISH_CYCLES = 4'd10;
    localparam logic [3:0] LSB_WAIT      = 4'd5;
    localparam logic [3:0] VOTE_CYCLES   = 4'(VOTES);
    localparam logic [2:0] MAJORITY      = 3'(VOTES / 2);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SEARCH,
        FINISH,
        HOLD
    } state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] position;
    logic [1:0] ones;
    logic       decision;
    logic [1:0] sync;
    logic       run_n;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign run_n = sync[1];

    // -------------------------------------------------------------------------
    // Decision capture
    // -------------------------------------------------------------------------

    // The SR latch output is taken on the falling edge, half a period after
    // the deciding rising edge, so that a slow decision still has settled.
    always_ff @(negedge clk or negedge run_n)
        if (!run_n) decision <= 1'b0;
        else        decision <= dec;

    // -------------------------------------------------------------------------
    // Search sequence
    // -------------------------------------------------------------------------

    logic [3:0] bit_wait;
    logic       early_vote;
    logic       last_vote;
    logic       keep;

    assign bit_wait   = LSB_WAIT + {1'b0, position};
    assign early_vote = (count > bit_wait) && (count < bit_wait + VOTE_CYCLES);
    assign last_vote  = (count == bit_wait + VOTE_CYCLES);
    assign keep       = ({1'b0, ones} + {2'b0, decision}) > MAJORITY;

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state    <= IDLE;
            count    <= 4'd0;
            position <= 3'd5;
            ones     <= 2'd0;
            trim     <= 6'd0;
            cal      <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (state)

                // inputs to the calibration level
                IDLE: begin
                    cal   <= 1'b1;
                    count <= 4'd1;
                    state <= SETTLE;
                end

                SETTLE: begin
                    count <= count + 4'd1;
                    if (count == SETTLE_CYCLES) begin
                        trim[5] <= 1'b1;
                        count   <= 4'd1;
                        state   <= SEARCH;
                    end
                end

                // aux settling, then three votes per bit
                SEARCH: begin
                    count <= count + 4'd1;
                    if (early_vote)
                        ones <= ones + {1'b0, decision};
                    if (last_vote) begin
                        trim[position] <= keep;
                        count          <= 4'd1;
                        ones           <= 2'd0;
                        if (position == 3'd0) begin
                            cal   <= 1'b0;
                            state <= FINISH;
                        end else begin
                            trim[position - 3'd1] <= 1'b1;
                            position              <= position - 3'd1;
                        end
                    end
                end

                // cal release settles before done
                FINISH: begin
                    count <= count + 4'd1;
                    if (count == FINISH_CYCLES) begin
                        done  <= 1'b1;
                        state <= HOLD;
                    end
                end

                default: state <= HOLD;

            endcase
        end
    end

endmodule
