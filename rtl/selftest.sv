// ---------------------------------------------------------------------------
// selftest.sv    sampler self-test controller
// ---------------------------------------------------------------------------

module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sample_bit,
    output logic [7:0] dither,
    output logic       decision
);

    // -----------------------------------------------------------------------
    // Dither source
    // -----------------------------------------------------------------------
    dither_lfsr lfsr (
        .clk     (clk),
        .rst_n   (rst_n),
        .advance (1'b1),
        .dither  (dither)
    );

    // -----------------------------------------------------------------------
    // Decision capture
    // -----------------------------------------------------------------------
    // The comparator's latch holds the bit through reset, so it is taken
    // on the same falling edge that moves the dither code.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            decision <= 1'b0;
        else
            decision <= sample_bit;
    end

endmodule
