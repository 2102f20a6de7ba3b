// ---------------------------------------------------------------------------
// bhavi_cosim.v    one-vector wrapper of selftest for d_cosim
// ---------------------------------------------------------------------------

module bhavi_cosim (
    input  wire [2:0] in_vec,
    output wire [8:0] out_vec
);

    // in_vec  = {rst_n, clk, sample_bit}
    // out_vec = {dither[7:0], decision}
    selftest controller (
        .rst_n      (in_vec[2]),
        .clk        (in_vec[1]),
        .sample_bit (in_vec[0]),
        .dither     (out_vec[8:1]),
        .decision   (out_vec[0])
    );

endmodule
