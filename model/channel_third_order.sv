// ---------------------------------------------------------------------------
// channel_third_order.sv    IM3 product amplitude from the mixer's IIP3
// ---------------------------------------------------------------------------

module channel_third_order (
    input  real tone_volts,
    input  real power_dbm,
    input  real iip3_dbm,
    output real product_volts
);

    // a3 = a P / P_IIP3, both powers in mW
    assign product_volts = tone_volts * $pow(10.0, (power_dbm - iip3_dbm) / 10.0);

endmodule
