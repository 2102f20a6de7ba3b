* ---------------------------------------------------------------------------
* bhavi.spice    mixer with one-bit statistical sampler, top level
* ---------------------------------------------------------------------------

.include lo_buffer.spice
.include core.spice
.include dither_dac.spice

.subckt bhavi rfp rfn lo clk dither7 dither6 dither5 dither4 dither3 dither2
+ dither1 dither0 ifp ifn bit vdd vss

* ---------------------------------------------------------------------------
* Blocks
* ---------------------------------------------------------------------------
XLO_BUFFER  lo lop lon vdd vss                                   lo_buffer
XCORE       rfp rfn lop lon dp dn clk ifp ifn bit vdd vss         core
XDITHER_DAC dither7 dither6 dither5 dither4 dither3 dither2 dither1 dither0
+           dp dn vdd vss                                        dither_dac

.ends bhavi
