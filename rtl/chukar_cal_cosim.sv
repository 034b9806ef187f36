// -----------------------------------------------------------------------------
// chukar_cal_cosim.sv    chukar_cal with vector ports for d_cosim
// -----------------------------------------------------------------------------

// vlnggen reorders scalar ports, so the sequencer is reached through one
// input and one output vector. d_cosim maps the first node of each list
// to the vector's MSB (clk and trim[5]).
module chukar_cal_cosim (
    input  logic [2:0] inputs,
    output logic [7:0] outputs
);

    chukar_cal core (
        .clk   (inputs[2]),
        .rst_n (inputs[1]),
        .dec   (inputs[0]),
        .trim  (outputs[7:2]),
        .cal   (outputs[1]),
        .done  (outputs[0])
    );

endmodule
