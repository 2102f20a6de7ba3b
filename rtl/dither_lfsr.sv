// ---------------------------------------------------------------------------
// dither_lfsr.sv    31-bit dither LFSR, eight steps per sample
// ---------------------------------------------------------------------------

module dither_lfsr #(
    parameter logic [30:0] SEED  = 31'h2A5A_C3E1,
    parameter int          STEPS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       advance,
    output logic [7:0] dither
);

    logic [30:0] state;
    logic [30:0] state_next;

    // -----------------------------------------------------------------------
    // Leap-forward of x^31 + x^28 + 1
    // -----------------------------------------------------------------------
    function automatic logic [30:0] leap(logic [30:0] from);
        logic [30:0] next;
        next = from;
        for (int step = 0; step < STEPS; step++)
            next = {next[29:0], next[30] ^ next[27]};
        return next;
    endfunction

    assign state_next = leap(state);

    // -----------------------------------------------------------------------
    // State, updated on the falling edge
    // -----------------------------------------------------------------------
    // The DAC settles in the low phase while the comparator is in reset,
    // so the code changes on the falling edge of the sample clock.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (load)
            state <= SEED;
        else if (advance)
            state <= (state_next == '0) ? SEED : state_next;
    end

    assign dither = state[7:0];

endmodule
