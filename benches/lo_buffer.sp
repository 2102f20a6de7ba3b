* lo_buffer.sp    LO buffer edges, duty and skew into the quad
* ---------------------------------------------------------------------------

.include ../cells/lo_buffer.spice
.include ../cells/core.spice

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
.param period = {1/434e6}
VDD  vdd 0 {vdd}
VSS  vss 0 0
VLO  lo_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
RLO  lo_source lo 50

* ---------------------------------------------------------------------------
* Buffer into the core
* ---------------------------------------------------------------------------
* The quad's gates and their wiring load the buffer inside the core,
* which is the extraction once the core is drawn.
XBUF lo lop lon vdd vss lo_buffer
* RF port from 50 ohm through DC blocks, sampler stopped
RSP  0 block_p 25
RSN  0 block_n 25
CBP  block_p rf_p 1n
CBN  block_n rf_n 1n
VCLK clk 0 0
VDP  dither 0 {vdd/3}
RDP  dither dp 3k
RDN  dither dn 3k
* own supply, so the power figure stays the buffer's
VDDC vdd_core 0 {vdd}
XCORE rf_p rf_n lop lon dp dn clk ifp ifn bit vdd_core vss core

.control
set num_threads=1
save lop lon lo vdd i(VDD)
tran 2p 40n 20n
let supply = v(vdd)[10]
let vh = 0.5*supply
let v10 = 0.1*supply
let v90 = 0.9*supply
meas tran lop_r1     when v(lop)=vh  rise=1 td=25n
meas tran lop_r2     when v(lop)=vh  rise=2 td=25n
meas tran lop_f1     when v(lop)=vh  fall=1 td=25n
meas tran lop_f2     when v(lop)=vh  fall=2 td=25n
meas tran lon_f1     when v(lon)=vh  fall=1 td=25n
meas tran lon_r1     when v(lon)=vh  rise=1 td=25n
meas tran rise_a     when v(lop)=v10 rise=1 td=25n
meas tran rise_b     when v(lop)=v90 rise=1 td=25n
meas tran fall_a     when v(lop)=v90 fall=1 td=25n
meas tran fall_b     when v(lop)=v10 fall=1 td=25n
meas tran lon_rise_a when v(lon)=v10 rise=1 td=25n
meas tran lon_rise_b when v(lon)=v90 rise=1 td=25n
meas tran supply_current avg i(VDD) from=20n to=40n
let period = 1/434e6
* First fall after the measured rise, with edges whole inside the window
if lop_f1 < lop_r1
  let lop_f1 = lop_f2
end
if fall_b < fall_a
  let fall_b = fall_b + period
end
if rise_b < rise_a
  let rise_b = rise_b + period
end
if lon_rise_b < lon_rise_a
  let lon_rise_b = lon_rise_b + period
end
let duty_percent = 100*(lop_f1-lop_r1)/(lop_r2-lop_r1)
let x_rise = lon_f1 - lop_r1
let x_fall = lon_r1 - lop_f1
let skew_rise = x_rise - period*floor(x_rise/period + 0.5)
let skew_fall = x_fall - period*floor(x_fall/period + 0.5)
let skew_ps = 1e12*max(abs(skew_rise), abs(skew_fall))
let rise_ps = 1e12*(rise_b-rise_a)
let fall_ps = 1e12*(fall_b-fall_a)
let lon_rise_ps = 1e12*(lon_rise_b-lon_rise_a)
let power_mw = -1e3*supply*supply_current
print duty_percent rise_ps fall_ps lon_rise_ps skew_ps power_mw
.endc
.end
