// ---------------------------------------------------------------------------
// channel_front.sv    port, conversion, third order and IF shaping
// ---------------------------------------------------------------------------

module channel_front
    import channel_arguments::*;
(
    output real frequency_hz    [4],
    output real amplitude_volts [4],
    output real phase_rad       [4]
);

    localparam real PI = 3.141592653589793;

    // -----------------------------------------------------------------------
    // Run parameters
    // -----------------------------------------------------------------------
    real             power_dbm;
    real             iip3_dbm;
    real             tone_low_hz;
    real             tone_high_hz;
    real             lo_hz;
    longint unsigned phase_seed;
    real             gain_db;

    // -----------------------------------------------------------------------
    // Block parameters
    // -----------------------------------------------------------------------
    real source_ohm;
    real port_real_ohm;
    real port_imag_ohm;
    real quad_siemens;
    real tia_ohm;
    real tia_pole_hz;
    real network_pole_hz;

    // Tone phases are a seeded draw, so that several phase sets can be run.
    function automatic real seeded_phase(input longint unsigned seed_value, input int draw);
        longint unsigned state;
        state = seed_value + 64'h9E37_79B9_7F4A_7C15 * 64'(draw + 1);
        state = state ^ (state >> 30);
        state = state * 64'hBF58_476D_1CE4_E5B9;
        state = state ^ (state >> 27);
        state = state * 64'h94D0_49BB_1331_11EB;
        state = state ^ (state >> 31);
        return 2.0 * PI * real'(state >> 11) / 9007199254740992.0;
    endfunction

    initial begin
        power_dbm       = real_argument("power_dbm",       -20.0,   1'b0);
        iip3_dbm        = real_argument("iip3_dbm",          2.0,   1'b0);
        tone_low_hz     = real_argument("tone_low_hz",     436.0e6, 1'b0);
        tone_high_hz    = real_argument("tone_high_hz",    436.5e6, 1'b0);
        lo_hz           = real_argument("lo_hz",           434.0e6, 1'b0);
        gain_db         = real_argument("gain_db",          -1.0e9, 1'b0);
        if (!$value$plusargs("phase_seed=%d", phase_seed))
            phase_seed = 1;

        source_ohm      = real_argument("source_ohm",       50.0,   1'b0);
        port_real_ohm   = real_argument("port_real_ohm",     0.0,   1'b1);
        port_imag_ohm   = real_argument("port_imag_ohm",     0.0,   1'b1);
        quad_siemens    = real_argument("quad_siemens",      0.0,   1'b1);
        tia_ohm         = real_argument("tia_ohm",           0.0,   1'b1);
        tia_pole_hz     = real_argument("tia_pole_hz",       0.0,   1'b1);
        network_pole_hz = real_argument("network_pole_hz",   0.0,   1'b1);
    end

    // -----------------------------------------------------------------------
    // Port, conversion and third order
    // -----------------------------------------------------------------------
    real source_volts;
    real port_volts;
    real current_amps;
    real transimpedance_ohm;
    real tone_volts;
    real product_volts;
    real tia_magnitude [4];

    channel_port port (
        .power_dbm     (power_dbm),
        .source_ohm    (source_ohm),
        .port_real_ohm (port_real_ohm),
        .port_imag_ohm (port_imag_ohm),
        .source_volts  (source_volts),
        .port_volts    (port_volts)
    );

    // A gain set for the run, port to IF at the low tone, replaces the
    // TIA's block figure.
    assign transimpedance_ohm = (gain_db > -1.0e8)
        ? $pow(10.0, gain_db / 20.0) / (tia_magnitude[0] * quad_siemens)
        : tia_ohm;

    channel_conversion conversion (
        .port_volts   (port_volts),
        .quad_siemens (quad_siemens),
        .tia_ohm      (transimpedance_ohm),
        .current_amps (current_amps),
        .tone_volts   (tone_volts)
    );

    channel_third_order third_order (
        .tone_volts    (tone_volts),
        .power_dbm     (power_dbm),
        .iip3_dbm      (iip3_dbm),
        .product_volts (product_volts)
    );

    // -----------------------------------------------------------------------
    // IF lines
    // -----------------------------------------------------------------------
    // Lines 0 and 1 are the tones, 2 and 3 the products at 2 f1 - f2 and
    // 2 f2 - f1; a compressive cubic term puts the products in antiphase.
    real magnitude     [4];
    real shaping_phase [4];
    real tone_phase    [2];

    always_comb begin
        frequency_hz[0] = tone_low_hz - lo_hz;
        frequency_hz[1] = tone_high_hz - lo_hz;
        frequency_hz[2] = 2.0 * frequency_hz[0] - frequency_hz[1];
        frequency_hz[3] = 2.0 * frequency_hz[1] - frequency_hz[0];
        tone_phase[0]   = seeded_phase(phase_seed, 0);
        tone_phase[1]   = seeded_phase(phase_seed, 1);
    end

    for (genvar line = 0; line < 4; line++) begin : shaping
        channel_shaping line_shaping (
            .frequency_hz    (frequency_hz[line]),
            .tia_pole_hz     (tia_pole_hz),
            .network_pole_hz (network_pole_hz),
            .tia_magnitude   (tia_magnitude[line]),
            .magnitude       (magnitude[line]),
            .phase_rad       (shaping_phase[line])
        );
    end

    always_comb begin
        amplitude_volts[0] = tone_volts * magnitude[0];
        amplitude_volts[1] = tone_volts * magnitude[1];
        amplitude_volts[2] = product_volts * magnitude[2];
        amplitude_volts[3] = product_volts * magnitude[3];
        phase_rad[0]       = tone_phase[0] + shaping_phase[0];
        phase_rad[1]       = tone_phase[1] + shaping_phase[1];
        phase_rad[2]       = 2.0 * tone_phase[0] - tone_phase[1] + PI + shaping_phase[2];
        phase_rad[3]       = 2.0 * tone_phase[1] - tone_phase[0] + PI + shaping_phase[3];
    end

    // -----------------------------------------------------------------------
    // Figures of the run
    // -----------------------------------------------------------------------
    // The IF tone is taken at the TIA's output, ahead of the comparator's
    // network, as the transistor chain's gain is.
    final begin
        $display("model_gain_db = %.4f",         20.0 * $log10(tone_volts * tia_magnitude[0] / port_volts));
        $display("model_source_mv = %.4f",       1.0e3 * source_volts);
        $display("model_port_mv = %.4f",         1.0e3 * port_volts);
        $display("model_quad_ua = %.4f",         1.0e6 * current_amps);
        $display("model_if_mv = %.4f",           1.0e3 * tone_volts * tia_magnitude[0]);
        $display("model_tone_mv = %.4f",         1.0e3 * amplitude_volts[0]);
        $display("model_product_dbc = %.4f",     20.0 * $log10(product_volts / tone_volts));
        $display("model_tone_low_if_hz = %.3f",  frequency_hz[0]);
        $display("model_tone_high_if_hz = %.3f", frequency_hz[1]);
    end

endmodule
