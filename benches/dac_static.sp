dac_static
* ---------------------------------------------------------------------------
* dac_static.sp    dither DAC levels, common mode and power
* ---------------------------------------------------------------------------
.include ../cells/dither_dac.spice

* ---------------------------------------------------------------------------
* Supply and code
* ---------------------------------------------------------------------------
VSUPPLY vdd  0 {vdd}
* Swept 0 to 255; held at mid-scale for the output resistance
VCODE   code 0 128

* ---------------------------------------------------------------------------
* Bit sources
* ---------------------------------------------------------------------------
* Half a code of offset keeps floor() off its step
BBIT0 level0 0 V = {vdd}*(floor((v(code)+0.5)/1)   - 2*floor((v(code)+0.5)/2))
BBIT1 level1 0 V = {vdd}*(floor((v(code)+0.5)/2)   - 2*floor((v(code)+0.5)/4))
BBIT2 level2 0 V = {vdd}*(floor((v(code)+0.5)/4)   - 2*floor((v(code)+0.5)/8))
BBIT3 level3 0 V = {vdd}*(floor((v(code)+0.5)/8)   - 2*floor((v(code)+0.5)/16))
BBIT4 level4 0 V = {vdd}*(floor((v(code)+0.5)/16)  - 2*floor((v(code)+0.5)/32))
BBIT5 level5 0 V = {vdd}*(floor((v(code)+0.5)/32)  - 2*floor((v(code)+0.5)/64))
BBIT6 level6 0 V = {vdd}*(floor((v(code)+0.5)/64)  - 2*floor((v(code)+0.5)/128))
BBIT7 level7 0 V = {vdd}*(floor((v(code)+0.5)/128) - 2*floor((v(code)+0.5)/256))
* Logic output resistance
RBIT0 level0 d0 50
RBIT1 level1 d1 50
RBIT2 level2 d2 50
RBIT3 level3 d3 50
RBIT4 level4 d4 50
RBIT5 level5 d5 50
RBIT6 level6 d6 50
RBIT7 level7 d7 50

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* Outputs open
XDAC d7 d6 d5 d4 d3 d2 d1 d0 outp outn vdd 0 dither_dac

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set num_threads=1

* Output resistance
tf v(outp) vcode
let output_resistance_ohm = output_impedance_at_v(outp)
print output_resistance_ohm

* Levels
dc vcode 0 255 1
let differential    = v(outp) - v(outn)
let common          = (v(outp) + v(outn))/2
let supply          = -i(vsupply)*v(vdd)
let full_scale_v    = (differential[255] - differential[0])/2
let common_mode_v   = mean(common)
let common_mode_shift_mv = (vecmax(common) - vecmin(common))*1000
let power_mw        = mean(supply)*1000
print full_scale_v common_mode_v common_mode_shift_mv power_mw

* Level file for the shared DNL code
set wr_singlescale
set wr_vecnames
option numdgt=10
let level_v = differential
wrdata dac_levels.txt level_v
.endc

.end
