// -----------------------------------------------------------------------------
// noise_seed_tb.sv    two model columns draw their own noise
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module noise_seed_tb;

    logic       clk = 0;
    logic [5:0] trim = 6'd32;
    logic       out_first, out_second, out_third;

    chukar_model #(.SEED(11)) first  (.vdd(1.8), .vss(0.0), .inp(0.9), .inn(0.9), .vcal(0.9), .ibias(5e-6), .clk(clk), .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]), .cal(1'b0), .out(out_first), .outb());
    chukar_model #(.SEED(12)) second (.vdd(1.8), .vss(0.0), .inp(0.9), .inn(0.9), .vcal(0.9), .ibias(5e-6), .clk(clk), .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]), .cal(1'b0), .out(out_second), .outb());
    chukar_model #(.SEED(11)) third  (.vdd(1.8), .vss(0.0), .inp(0.9), .inn(0.9), .vcal(0.9), .ibias(5e-6), .clk(clk), .trim0(trim[0]), .trim1(trim[1]), .trim2(trim[2]), .trim3(trim[3]), .trim4(trim[4]), .trim5(trim[5]), .cal(1'b0), .out(out_third), .outb());

    initial begin
        int  differ, same;
        real a, b, c;
        first.noise_rms  = 1e-3;
        second.noise_rms = 1e-3;
        third.noise_rms  = 1e-3;
        differ = 0;
        same   = 0;
        repeat (20) begin
            a = first.noise();
            b = second.noise();
            c = third.noise();
            differ += (a != b);
            same   += (a == c);
        end
        $display("draws_differ = %0d", differ);
        $display("draws_same = %0d", same);
        $finish;
    end

endmodule
