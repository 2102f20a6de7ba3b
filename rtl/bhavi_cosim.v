// ---------------------------------------------------------------------------
// bhavi_cosim.v    one-vector wrapper of selftest for d_cosim
// ---------------------------------------------------------------------------

module bhavi_cosim (
    input  wire [3:0]  in_vec,
    output wire [10:0] out_vec
);

    // in_vec  = {rst_n, clk, start, sample_bit}
    // out_vec = {dither[7:0], stream_data, stream_valid, done}
    selftest controller (
        .rst_n        (in_vec[3]),
        .clk          (in_vec[2]),
        .start        (in_vec[1]),
        .sample_bit   (in_vec[0]),
        .dither       (out_vec[10:3]),
        .stream_data  (out_vec[2]),
        .stream_valid (out_vec[1]),
        .done         (out_vec[0])
    );

endmodule
