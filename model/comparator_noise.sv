// ---------------------------------------------------------------------------
// comparator_noise.sv    seeded Gaussian input noise, one draw per clock
// ---------------------------------------------------------------------------

module comparator_noise (
    input  logic            clk,
    input  longint unsigned seed,
    input  real             sigma_volts,
    output real             noise_volts
);

    localparam real TWO_PI = 6.283185307179586;
    localparam real UNIT   = 1.0 / 9007199254740992.0;

    longint unsigned state;
    logic            started;

    // xorshift64 step, then the upper 53 bits as a uniform in (0, 1)
    function automatic longint unsigned next_state(input longint unsigned value);
        longint unsigned result;
        result = value ^ (value << 13);
        result = result ^ (result >> 7);
        result = result ^ (result << 17);
        return result;
    endfunction

    function automatic real uniform(input longint unsigned value);
        return (real'(value >> 11) + 0.5) * UNIT;
    endfunction

    initial begin
        started     = 1'b0;
        state       = 64'd0;
        noise_volts = 0.0;
    end

    // Box-Muller, one normal draw per rising edge
    always_ff @(posedge clk) begin
        longint unsigned step_one;
        longint unsigned step_two;
        real             first;
        real             second;
        step_one = next_state(started ? state : (seed == 64'd0 ? 64'h9E37_79B9_7F4A_7C15 : seed));
        step_two = next_state(step_one);
        first    = uniform(step_one);
        second   = uniform(step_two);
        state       <= step_two;
        started     <= 1'b1;
        noise_volts <= sigma_volts * $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
    end

endmodule
