// -----------------------------------------------------------------------------
// pins_tb.sv    model placed by the cell's port order
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module pins_tb;

    real        vdd   = 1.8;
    real        vss   = 0.0;
    real        inp   = 0.9;
    real        inn   = 0.9;
    real        vcal  = 0.9;
    real        ibias = 5.0e-6;
    logic       clk   = 1'b0;
    logic [5:0] trim  = 6'd31;
    logic       cal   = 1'b0;
    logic       out, outb;

    // ports by position, as the chukar subcircuit orders them
    chukar_model comparator (vdd, vss, inp, inn, vcal, ibias, clk,
                             trim[0], trim[1], trim[2], trim[3], trim[4], trim[5], cal, out, outb);

    task automatic decide(input string name);
        #10 clk = 1'b1;
        #5  clk = 1'b0;
        $display("%s = %b%b", name, out, outb);
        #5;
    endtask

    initial begin
        // about the mid-scale threshold of -0.28 mV
        inp = 0.9005;
        decide("above");
        inp = 0.8995;
        decide("below");

        // trim0 and trim5 alone, thresholds of -34 and +0.85 mV
        inp  = 0.9;
        trim = 6'd1;
        decide("code1");
        trim = 6'd32;
        decide("code32");

        // the supply is vdd - vss
        trim = 6'd1;
        vdd  = 2.8;
        vss  = 1.0;
        decide("lifted");
        vdd  = 1.5;
        vss  = 0.0;
        decide("low_supply");
        vdd   = 1.8;
        ibias = 0.0;
        decide("no_bias");
        ibias = 5.0e-6;

        // inputs ignored while calibrating, threshold +1.43 mV at code 33
        cal  = 1'b1;
        trim = 6'd33;
        inp  = 0.95;
        decide("calibrating");
        trim = 6'bx;
        decide("unknown_trim");
        $finish;
    end

endmodule
