// ==============================================================================
// kalsa_seq_cosim.sv  Sequencer with one pin vector each way
// ==============================================================================
// d_cosim takes one input vector and one output vector, listed MSB first on
// the instance line of column_harness.spice.

`timescale 1ns/1ps

module kalsa_seq_cosim (
    input  logic [10:0] bench_in,
    output logic [21:0] bench_out
);

    kalsa_seq sequencer (
        .clk    (bench_in[10]),
        .rst_n  (bench_in[9]),
        .req    (bench_in[8]),
        .we     (bench_in[7]),
        .addr   (bench_in[6:3]),
        .wdata  (bench_in[2]),
        .dout   (bench_in[1]),
        .doutb  (bench_in[0]),
        .pch_b  (bench_out[21]),
        .wl     (bench_out[20:5]),
        .we_col (bench_out[4]),
        .din    (bench_out[3]),
        .sae    (bench_out[2]),
        .rdata  (bench_out[1]),
        .rerr   (bench_out[0]),
        .ready  ()
    );

endmodule
