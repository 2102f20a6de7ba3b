// ---------------------------------------------------------------------------
// channel_port.sv    RF port voltage of one tone
// ---------------------------------------------------------------------------

module channel_port (
    input  real power_dbm,
    input  real source_ohm,
    input  real port_real_ohm,
    input  real port_imag_ohm,
    output real source_volts,
    output real port_volts
);

    real power_w;
    real port_magnitude;
    real loop_magnitude;

    // E = sqrt(8 Rs P), Vp = E Zp / (Zp + Rs)
    always_comb begin
        power_w        = 1.0e-3 * $pow(10.0, power_dbm / 10.0);
        source_volts   = $sqrt(8.0 * source_ohm * power_w);
        port_magnitude = $sqrt(port_real_ohm * port_real_ohm + port_imag_ohm * port_imag_ohm);
        loop_magnitude = $sqrt((port_real_ohm + source_ohm) * (port_real_ohm + source_ohm)
                               + port_imag_ohm * port_imag_ohm);
        port_volts     = source_volts * port_magnitude / loop_magnitude;
    end

endmodule
