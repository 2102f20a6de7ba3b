* ---------------------------------------------------------------------------
* comparator_speed.sp    decision time and power at 1 mV
* ---------------------------------------------------------------------------

.include ../cells/comparator.spice

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param vdd         = 1.8
.param period      = 58.8235n
.param clock_delay = 5n
.param clock_high  = 9.9n
.param edge        = 100p
* IF moves mid reset, 29 ns before the next evaluation
.param if_change   = 35n
.param if_step     = 1m
.param cycles      = 8
.csparam period      = {period}
.csparam clock_delay = {clock_delay}
.csparam edge        = {edge}
.csparam cycles      = {cycles}

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
VVDD   vdd         0           {vdd}
VVSS   vss         0           0
* clock from a 50 ohm source
VCLK   clk_source  0           PULSE(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {period})
RCLK   clk_source  clk         50
* IF alternates +1 mV and -1 mV, so bit toggles every clock
VCM    if_cm       0           {vdd/3}
VIFP   inp         if_cm       PULSE({if_step/2} {-if_step/2} {if_change} {edge} {edge} {period-edge} {2*period})
VIFN   inn         if_cm       PULSE({-if_step/2} {if_step/2} {if_change} {edge} {edge} {period-edge} {2*period})
* dither at mid scale through the DAC's 3.0 kohm
VDITH  dither_cm   0           {vdd/3}
RDP    dither_cm   dp          3k
RDN    dither_cm   dn          3k

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XDUT   inp inn dp dn clk bit vdd vss  comparator
* logic input and its wiring
CLOAD  bit  vss  10f

.tran 10p {clock_delay + cycles*period}

.control
set num_threads=1
run

* ---------------------------------------------------------------------------
* Decision time and errors
* ---------------------------------------------------------------------------
* Skip cycle 0, since the latch starts in an unknown state. Start each
* measure from an impossible value, since a failed one keeps its old value.
let half    = v(vdd)[0]/2
let first   = clock_delay + edge/2
let slowest = 0
let errors  = 0
let cycle   = 1
while cycle < cycles
  let edge_time   = first + cycle*period
  * sampled 0.5 ns before the falling edge
  let sample_time = edge_time + 9.5e-9
  let clock_count = cycle + 1
  let cycle_delay = 1
  let cycle_level = -1
  meas tran cycle_delay trig v(clk) val=$&half rise=$&clock_count targ v(bit) val=$&half td=$&edge_time cross=1
  meas tran cycle_level find v(bit) at=$&sample_time
  let expected = 1 - (cycle % 2)
  if cycle_level < -0.5
    let errors = errors + 1
  else
    if (cycle_level > half) ne expected
      let errors = errors + 1
    end
  end
  if cycle_delay > slowest
    let slowest = cycle_delay
  end
  let cycle = cycle + 1
end

* ---------------------------------------------------------------------------
* Power
* ---------------------------------------------------------------------------
let start = first + period
let stop  = first + (cycles - 1)*period
meas tran supply_current avg i(vvdd) from=$&start to=$&stop

let decide_ns = slowest*1e9
let power_uw  = -supply_current*v(vdd)[0]*1e6
echo "decide_ns = $&decide_ns"
echo "errors = $&errors"
echo "power_uw = $&power_uw"
.endc

.end
