// ---------------------------------------------------------------------------
// channel_conversion.sv    quad current and TIA output of one tone
// ---------------------------------------------------------------------------

module channel_conversion (
    input  real port_volts,
    input  real quad_siemens,
    input  real tia_ohm,
    output real current_amps,
    output real tone_volts
);

    // I = Gq Vp into the TIA's inputs, a = Zt I on the TIA's plateau
    assign current_amps = quad_siemens * port_volts;
    assign tone_volts   = tia_ohm * current_amps;

endmodule
