// ---------------------------------------------------------------------------
// channel.sv    real-number channel model around the self-test controller
// ---------------------------------------------------------------------------

module channel
    import channel_arguments::*;
#(
    parameter int RECORD_LENGTH = 34_000_000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [7:0] dither,
    output logic       sample_bit,
    output logic       stream_data,
    output logic       stream_valid,
    output logic       done,
    output real        decided_if_volts,
    output real        clock_hz,
    output logic [30:0] seed
);

    // -----------------------------------------------------------------------
    // Run parameters
    // -----------------------------------------------------------------------
    longint unsigned noise_seed;
    real             noise_lsb;
    real             tia_offset_volts;
    real             noise_volts_estimate;

    initial begin
        clock_hz             = real_argument("clock_hz",   17.0e6 * (1.0 - 1.0e-6), 1'b0);
        noise_lsb            = real_argument("noise_lsb",  -1.0,                    1'b0);
        tia_offset_volts     = real_argument("tia_offset_v", 0.0,                   1'b1);
        noise_volts_estimate = real_argument("noise_v",      0.0,                   1'b1);
        if (!$value$plusargs("noise_seed=%d", noise_seed))
            noise_seed = 1;
    end

    // -----------------------------------------------------------------------
    // IF lines
    // -----------------------------------------------------------------------
    real frequency_hz    [4];
    real amplitude_volts [4];
    real phase_rad       [4];

    channel_front front (
        .frequency_hz    (frequency_hz),
        .amplitude_volts (amplitude_volts),
        .phase_rad       (phase_rad)
    );

    longint unsigned sample_index;
    real             if_volts;

    always_ff @(posedge clk)
        sample_index <= sample_index + 64'd1;

    initial sample_index = 64'd0;

    channel_if intermediate (
        .sample_index    (sample_index),
        .clock_hz        (clock_hz),
        .offset_volts    (tia_offset_volts),
        .frequency_hz    (frequency_hz),
        .amplitude_volts (amplitude_volts),
        .phase_rad       (phase_rad),
        .if_volts        (if_volts)
    );

    // -----------------------------------------------------------------------
    // Dither, noise and decision
    // -----------------------------------------------------------------------
    real threshold_volts;
    real full_scale_volts;
    real lsb_volts;
    real sigma_volts;
    real noise_volts;

    dither_levels levels (
        .code             (dither),
        .threshold_volts  (threshold_volts),
        .full_scale_volts (full_scale_volts),
        .lsb_volts        (lsb_volts)
    );

    // A noise level set for the run replaces the .noise estimate.
    assign sigma_volts = (noise_lsb >= 0.0) ? noise_lsb * lsb_volts : noise_volts_estimate;

    comparator_noise noise (
        .clk         (clk),
        .seed        (noise_seed),
        .sigma_volts (sigma_volts),
        .noise_volts (noise_volts)
    );

    comparator_decision decision (
        .clk              (clk),
        .if_volts         (if_volts),
        .noise_volts      (noise_volts),
        .threshold_volts  (threshold_volts),
        .sample_bit       (sample_bit),
        .decided_if_volts (decided_if_volts)
    );

    // -----------------------------------------------------------------------
    // Self-test controller
    // -----------------------------------------------------------------------
    selftest #(
        .RECORD_LENGTH (RECORD_LENGTH)
    ) controller (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .sample_bit   (sample_bit),
        .dither       (dither),
        .stream_data  (stream_data),
        .stream_valid (stream_valid),
        .done         (done)
    );

    assign seed = controller.lfsr.SEED;

    // -----------------------------------------------------------------------
    // Figures of the run
    // -----------------------------------------------------------------------
    final begin
        $display("model_tone_over_full_scale = %.5f", amplitude_volts[0] / full_scale_volts);
        $display("model_full_scale_v = %.5f",      full_scale_volts);
        $display("model_noise_lsb = %.4f",         sigma_volts / lsb_volts);
        $display("model_clock_hz = %.4f",          clock_hz);
    end

endmodule
