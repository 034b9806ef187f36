// -----------------------------------------------------------------------------
// reset_tb.sv    unknown outputs of chukar_cal after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam int HELD_POINTS     = 6;
    localparam int RELEASED_POINTS = 120;

    // -------------------------------------------------------------------------
    // Design
    // -------------------------------------------------------------------------

    // The outputs carry no initial value, so they start unknown.
    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       dec      = 1'bx;
    logic       driving  = 1'b0;
    int         dec_seed = 5;
    logic [5:0] trim;
    logic       cal;
    logic       done;

    always #10 clk = ~clk;

    // fixed pseudo-random decisions once reset is applied
    always @(posedge clk)
        if (driving)
            dec <= #1 $random(dec_seed) & 1;

    chukar_cal dut (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    // -------------------------------------------------------------------------
    // Inspection
    // -------------------------------------------------------------------------

    // unknowns counts, over every check point, the output bits among
    // trim[0] to trim[5], cal and done that hold x or z there, so one
    // check point adds at most 8. Bits are tested one at a time because
    // Icarus 13 gives $isunknown of a concatenation as 1 even when every
    // bit is known.
    int unknowns = 0;
    int points   = 0;

    function automatic bit unknown(input logic value);
        return value !== 1'b0 && value !== 1'b1;
    endfunction

    task automatic inspect(input string point, input bit counted);
        int found;

        found = 0;
        for (int position = 0; position < 6; position++)
            if (unknown(trim[position])) begin
                found++;
                if (counted)
                    $display("UNKNOWN  %-22s trim[%0d] = %b", point, position, trim[position]);
            end
        if (unknown(cal)) begin
            found++;
            if (counted)
                $display("UNKNOWN  %-22s cal = %b", point, cal);
        end
        if (unknown(done)) begin
            found++;
            if (counted)
                $display("UNKNOWN  %-22s done = %b", point, done);
        end
        if (counted) begin
            unknowns += found;
            points++;
        end else
            $display("reset_tb  %s: %0d of 8 output bits unknown", point, found);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // power-up, before reset
        repeat (2) @(negedge clk);
        inspect("before reset", 1'b0);

        // reset applied in the clock's low half
        #5 rst_n = 1'b0;
        driving = 1'b1;
        #1 inspect("reset asserted", 1'b1);
        for (int point = 1; point <= HELD_POINTS; point++) begin
            @(negedge clk);
            inspect($sformatf("held, cycle %0d", point), 1'b1);
        end

        // release through calibration and done
        @(posedge clk);
        #3 rst_n = 1'b1;
        for (int point = 1; point <= RELEASED_POINTS; point++) begin
            @(negedge clk);
            inspect($sformatf("released, cycle %0d", point), 1'b1);
        end
        if (done !== 1'b1)
            $display("reset_tb  note: done is %b after %0d cycles", done, RELEASED_POINTS);

        $display("reset_tb  %0d check points", points);
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
