// -----------------------------------------------------------------------------
// chukar_die.sv    model comparator with its calibration logic
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module chukar_die #(
    parameter int VOTES = 3,
    parameter int SEED  = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        inp,
    input  real        inn,
    input  real        vdd,
    output logic       dec,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

    // bench ground, calibration level and bias current
    localparam real VSS   = 0.0;
    localparam real VCAL  = 0.9;
    localparam real IBIAS = 5.0e-6;

    chukar_model #(.SEED(SEED)) model (
        .vdd   (vdd),
        .vss   (VSS),
        .inp   (inp),
        .inn   (inn),
        .vcal  (VCAL),
        .ibias (IBIAS),
        .clk   (clk),
        .trim0 (trim[0]),
        .trim1 (trim[1]),
        .trim2 (trim[2]),
        .trim3 (trim[3]),
        .trim4 (trim[4]),
        .trim5 (trim[5]),
        .cal   (cal),
        .out   (dec),
        .outb  ()
    );

    chukar_cal #(.VOTES(VOTES)) sequencer (
        .clk   (clk),
        .rst_n (rst_n),
        .dec   (dec),
        .trim  (trim),
        .cal   (cal),
        .done  (done)
    );

    // done within a number of cycles, or the run stops
    task automatic wait_done(input int cycles);
        fork
            wait (done === 1'b1);
            begin
                repeat (cycles) @(posedge clk);
                $fatal(1, "%m: done did not rise within %0d cycles", cycles);
            end
        join_any
        disable fork;
    endtask

endmodule
