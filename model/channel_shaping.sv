// ---------------------------------------------------------------------------
// channel_shaping.sv    TIA pole and comparator network at one line
// ---------------------------------------------------------------------------

module channel_shaping (
    input  real frequency_hz,
    input  real tia_pole_hz,
    input  real network_pole_hz,
    output real tia_magnitude,
    output real magnitude,
    output real phase_rad
);

    real tia_ratio;
    real network_ratio;

    // H = 1 / ((1 + j f/f_tia) (1 + j f/f_net)), the network normalised to DC
    always_comb begin
        tia_ratio     = frequency_hz / tia_pole_hz;
        network_ratio = frequency_hz / network_pole_hz;
        tia_magnitude = 1.0 / $sqrt(1.0 + tia_ratio * tia_ratio);
        magnitude     = tia_magnitude / $sqrt(1.0 + network_ratio * network_ratio);
        phase_rad     = -$atan(tia_ratio) - $atan(network_ratio);
    end

endmodule
