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

    chukar_model #(.SEED(SEED)) model (
        .clk  (clk),
        .inp  (inp),
        .inn  (inn),
        .vdd  (vdd),
        .trim (trim),
        .cal  (cal),
        .out  (dec)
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
