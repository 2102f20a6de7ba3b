// ---------------------------------------------------------------------------
// channel_if.sv    IF at one sample instant, four lines and offset
// ---------------------------------------------------------------------------

module channel_if (
    input  longint unsigned sample_index,
    input  real             clock_hz,
    input  real             offset_volts,
    input  real             frequency_hz [4],
    input  real             amplitude_volts [4],
    input  real             phase_rad [4],
    output real             if_volts
);

    localparam real TWO_PI = 6.283185307179586;

    real cycles;
    real sum;

    // v(t_k) = offset + sum of m_i cos(2 pi f_i t_k + phi_i), t_k = k / fs
    always_comb begin
        sum = offset_volts;
        for (int line = 0; line < 4; line++) begin
            // Keep only the fraction of a cycle, since f t reaches 1e7
            // cycles over a full record.
            cycles = frequency_hz[line] / clock_hz * real'(sample_index);
            cycles = cycles - $floor(cycles);
            sum    = sum + amplitude_volts[line] * $cos(TWO_PI * cycles + phase_rad[line]);
        end
        if_volts = sum;
    end

endmodule
