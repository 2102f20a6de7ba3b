// ---------------------------------------------------------------------------
// comparator_decision.sv    clocked decision on IF, noise and threshold
// ---------------------------------------------------------------------------

module comparator_decision (
    input  logic clk,
    input  real  if_volts,
    input  real  noise_volts,
    input  real  threshold_volts,
    output logic sample_bit,
    output real  decided_if_volts
);

    // bit_k = [v_if(t_k) + n_k > -d(code_k)], the threshold being -d
    always_ff @(posedge clk) begin
        sample_bit       <= (if_volts + noise_volts > threshold_volts);
        decided_if_volts <= if_volts;
    end

endmodule
