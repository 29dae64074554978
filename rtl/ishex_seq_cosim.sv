`timescale 1ns / 1ps

// one vector each way, because the cosimulation bridge maps ports by position
module ishex_seq_cosim (
    input  logic [2:0] d_in,
    output logic [5:0] d_out
);

    ishex_seq sequencer (
        .clk    (d_in[0]),
        .rst_n  (d_in[1]),
        .test_en(d_in[2]),
        .state  (d_out[1:0]),
        .el     (d_out[2]),
        .sh     (d_out[3]),
        .fs     (d_out[4]),
        .tp     (d_out[5])
    );

endmodule
