* ---------------------------------------------------------------------------
* comparator_speed.sp    decision time and power, filled in by its Tcl
* ---------------------------------------------------------------------------

.include @header@

* ---------------------------------------------------------------------------
* Comparator cut from the core
* ---------------------------------------------------------------------------
@comparator@

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param period      = 58.8235n
.param clock_delay = 5n
.param clock_high  = 9.9n
.param edge        = 100p
* IF moves mid reset, 29 ns before the next evaluation
.param if_change   = 35n
.param if_step     = 1m
.param cycles      = 8
* bit is held from the falling edge on, so the search moves 1 ns after it
.param window_open = {clock_delay + clock_high + 2*edge + 1n}
.param window_flat = 8n
.param window_edge = 1n
.param search_cap  = 1n
.csparam period      = {period}
.csparam clock_delay = {clock_delay}
.csparam edge        = {edge}
.csparam cycles      = {cycles}
.csparam if_step     = {if_step}
.csparam window_flat = {window_flat}
.csparam window_edge = {window_edge}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* first instance, so that it draws the same mismatch as in the other decks
XDUT   inp inn dp dn clk bit vdd vss  comparator_cut
* logic input and its wiring
CLOAD  bit  vss  10f

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
VVDD   vdd         0           {vdd}
VVSS   vss         0           0
* clock from a 50 ohm source
VCLK   clk_source  0           PULSE(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {period})
RCLK   clk_source  clk         50
* IF at the threshold plus the step, whose sign alternates, so that bit
* toggles every clock
VCM    if_cm       0           {vdd/3}
VTOGGLE toggle     0           PULSE(1 -1 {if_change} {edge} {edge} {period-edge} {2*period})
VIFSTEP if_size    0           DC 0
BIFP   inp         0  V = v(if_cm) + 0.5*(v(guess) + v(correction) + v(if_size)*v(toggle))
BIFN   inn         0  V = v(if_cm) - 0.5*(v(guess) + v(correction) + v(if_size)*v(toggle))
* dither at mid scale through the DAC's 3.0 kohm
VDITH  dither_cm   0           {vdd/3}
RDP    dither_cm   dp          3k
RDN    dither_cm   dn          3k

* ---------------------------------------------------------------------------
* Threshold search
* ---------------------------------------------------------------------------
* As in the threshold bench, each clock moves the IF towards the
* threshold by a step that halves every period.
VSTEP   step_size  0           DC 0
VGUESS  guess      0           DC 0
CSRCH   correction 0           {search_cap}
* keeps the operating point defined; time constant 1 s
RSRCH   correction 0           1G
VWIN    window     0           PULSE(0 1 {window_open} {window_edge} {window_edge} {window_flat} {period})
BSRCH   0  correction  I = {search_cap/(window_flat + window_edge)} * v(step_size) * v(window)
+ * exp(-0.693147181*(time - {window_open})/{period}) * (v(bit) > {vdd/2} ? -1 : 1)

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Threshold at mid-scale dither
* ---------------------------------------------------------------------------
* The drawn comparator carries an untrimmed offset, so the IF steps about
* its own threshold. The search is the threshold bench's first one, 80 mV
* either side of zero, repeated from its end point at most twice while it
* leaves its range. It runs at the threshold bench's tight tolerance,
* since the default one misjudges inputs under 10 mV.
option reltol=1e-5
let moved        = vector(1)
let search_start = 0
let search_step  = 40e-3
let search_count = 12
let attempt      = 0
let searching    = 1
let clipped      = 0
while searching > 0
  let stop_time = clock_delay + search_count*period
  alter vstep dc = $&search_step
  alter vguess dc = $&search_start
  tran 100p $&stop_time
  let last = length(time) - 1
  let moved[0] = v(correction)[last]
  destroy
  * Judge the range from the steps taken, since the window weighting
  * keeps even a one-way search under 1.9 steps.
  let weight    = exp(-0.693147181*(window_edge + window_flat/2)/period)
  let last_move = search_step*weight*2^(1 - search_count)
  let reach     = search_step*weight*2 - last_move
  let searching = 0
  if abs(moved) > reach - last_move
    if attempt < 2
      let search_start = search_start + moved
      let searching    = 1
    else
      let clipped = 1
    end
  end
  let attempt = attempt + 1
end
let threshold    = search_start + moved
let threshold_mv = threshold*1e3
echo "threshold_mv = $&threshold_mv"
if clipped > 0
  echo "Error: the threshold search reached the end of its range"
end

* ---------------------------------------------------------------------------
* Decisions at 1 mV either side
* ---------------------------------------------------------------------------
* Back to the default tolerance at a 10 ps step, checked for decisions
* at 1 mV.
option reltol=1e-3
alter vstep dc = 0
alter vguess dc = $&threshold
alter vifstep dc = $&if_step
let stop_time = clock_delay + cycles*period
tran 10p $&stop_time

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
