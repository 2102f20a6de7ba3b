dac_settling
* ---------------------------------------------------------------------------
* dac_settling.sp    dither DAC settling into the comparator network
* ---------------------------------------------------------------------------
.include ../cells/dither_dac.spice
.include ../cells/comparator.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
VSUPPLY vdd 0 {vdd}

* ---------------------------------------------------------------------------
* Code sequence
* ---------------------------------------------------------------------------
* Codes 127 128 127 0 255 0, changing at the clock's falling edges
* 10 + k * 58.8 ns, 100 ps edges
* DC values of 0 serve only the final-level sweep
* Bits 0 to 6
VLOWER level_lower 0 dc 0 pwl(
+ 0       {vdd}  10n     {vdd}  10.1n   0
+ 68.8n   0      68.9n   {vdd}  127.6n  {vdd}  127.7n  0
+ 186.4n  0      186.5n  {vdd}  245.2n  {vdd}  245.3n  0 )
* Bit 7
VUPPER level_upper 0 dc 0 pwl(
+ 0       0      10n     0      10.1n   {vdd}
+ 68.8n   {vdd}  68.9n   0
+ 186.4n  0      186.5n  {vdd}  245.2n  {vdd}  245.3n  0 )
* Logic output resistance, one per bit
RBIT0 level_lower d0 50
RBIT1 level_lower d1 50
RBIT2 level_lower d2 50
RBIT3 level_lower d3 50
RBIT4 level_lower d4 50
RBIT5 level_lower d5 50
RBIT6 level_lower d6 50
RBIT7 level_upper d7 50

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XDAC d7 d6 d5 d4 d3 d2 d1 d0 outp outn vdd 0 dither_dac

* ---------------------------------------------------------------------------
* Comparator load
* ---------------------------------------------------------------------------
* Clock held low, so the sampler stays in reset
XCOMP ifp ifn outp outn clock bit vdd 0 comparator
VCLOCK clock 0 0
* IF inputs at the TIA's common mode
VIF    if_level 0 {vdd/3}
RIFP   if_level ifp 100
RIFN   if_level ifn 100

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
* Tight tolerances, since a quarter LSB at the tap is about 0.5 mV
.options reltol=1e-5 vntol=1e-8 abstol=1e-13

.control
set num_threads=1

* Final levels from DC: codes 0, 127, 128, 255 in sweep order
op
let supply = v(vdd)
dc vlower 0 $&supply $&supply vupper 0 $&supply $&supply
let settled = v(xcomp.tap_dp) - v(xcomp.tap_dn)

tran 10p 304n 0 20p
let tap         = v(xcomp.tap_dp) - v(xcomp.tap_dn)
let final_0     = dc1.settled[0]
let final_127   = dc1.settled[1]
let final_128   = dc1.settled[2]
let final_255   = dc1.settled[3]
let quarter_lsb = (final_255 - final_0)/255/4

* Last exit from the quarter-LSB band after each change
let error_128 = abs(tap - final_128) - quarter_lsb
let error_127 = abs(tap - final_127) - quarter_lsb
let error_255 = abs(tap - final_255) - quarter_lsb
let error_0   = abs(tap - final_0)   - quarter_lsb
meas tran exit_128 when error_128=0 cross=last from=10n    to=68.8n
meas tran exit_127 when error_127=0 cross=last from=68.8n  to=127.6n
meas tran exit_255 when error_255=0 cross=last from=186.4n to=245.2n
meas tran exit_0   when error_0=0   cross=last from=245.2n to=304n

let settle_127_to_128_ns = (exit_128 - 10n)*1e9
let settle_128_to_127_ns = (exit_127 - 68.8n)*1e9
let settle_0_to_255_ns   = (exit_255 - 186.4n)*1e9
let settle_255_to_0_ns   = (exit_0 - 245.2n)*1e9
let settle_worst_ns = max(max(settle_127_to_128_ns, settle_128_to_127_ns), max(settle_0_to_255_ns, settle_255_to_0_ns))
print settle_127_to_128_ns settle_128_to_127_ns settle_0_to_255_ns settle_255_to_0_ns settle_worst_ns
.endc

.end
