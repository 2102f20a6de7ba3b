// ---------------------------------------------------------------------------
// channel_conversion.sv    IF tone amplitude from the port voltage
// ---------------------------------------------------------------------------

module channel_conversion (
    input  real port_volts,
    input  real conversion_gain,
    output real tone_volts
);

    // a = Gc Vp, Gc referred to the IF's low-frequency plateau
    assign tone_volts = conversion_gain * port_volts;

endmodule
