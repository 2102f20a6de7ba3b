* ---------------------------------------------------------------------------
* comparator_threshold.sp    threshold against dither code, filled in by its Tcl
* ---------------------------------------------------------------------------

.include @header@
.include @netlist@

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
* bit is held from the falling edge on, so the IF moves 1 ns after it
.param window_open = {clock_delay + clock_high + 2*edge + 1n}
.param window_flat = 8n
.param window_edge = 1n
.param search_cap  = 1n
.csparam period      = {period}
.csparam clock_delay = {clock_delay}
.csparam window_flat = {window_flat}
.csparam window_edge = {window_edge}

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
* Keep the comparator the first instance and the DAC the second, since a
* mismatch sample draws its devices in the order of the instances, and
* the speed, common-mode and model decks must see the same ones.
XDUT    inp inn dp dn clk bit vdd vss  comparator_cut
* logic input and its wiring
CLOAD   bit           vss           10f

* ---------------------------------------------------------------------------
* Supplies and clock
* ---------------------------------------------------------------------------
VVDD    vdd           0             {vdd}
VVSS    vss           0             0
* clock from a 50 ohm source
VCLK    clk_source    0             PULSE(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {period})
RCLK    clk_source    clk           50

* ---------------------------------------------------------------------------
* Dither DAC with static codes
* ---------------------------------------------------------------------------
VCODE   code_level    0             128
* half a code of offset keeps floor() off its step
BBIT0   d0  0  V = {vdd}*(floor((v(code_level)+0.5)/1)   - 2*floor((v(code_level)+0.5)/2))
BBIT1   d1  0  V = {vdd}*(floor((v(code_level)+0.5)/2)   - 2*floor((v(code_level)+0.5)/4))
BBIT2   d2  0  V = {vdd}*(floor((v(code_level)+0.5)/4)   - 2*floor((v(code_level)+0.5)/8))
BBIT3   d3  0  V = {vdd}*(floor((v(code_level)+0.5)/8)   - 2*floor((v(code_level)+0.5)/16))
BBIT4   d4  0  V = {vdd}*(floor((v(code_level)+0.5)/16)  - 2*floor((v(code_level)+0.5)/32))
BBIT5   d5  0  V = {vdd}*(floor((v(code_level)+0.5)/32)  - 2*floor((v(code_level)+0.5)/64))
BBIT6   d6  0  V = {vdd}*(floor((v(code_level)+0.5)/64)  - 2*floor((v(code_level)+0.5)/128))
BBIT7   d7  0  V = {vdd}*(floor((v(code_level)+0.5)/128) - 2*floor((v(code_level)+0.5)/256))
XDAC    d7 d6 d5 d4 d3 d2 d1 d0 dac_p dac_n vdd vss  dither_dac
* links opened for a moment to read the open-circuit level
RLINKP  dac_p         dp            1m
RLINKN  dac_n         dn            1m
* open-circuit level and common mode, set per code
VLEVEL  dither_level  0             DC 0
VDACCM  dac_cm        0             DC {vdd/3}

* ---------------------------------------------------------------------------
* IF from a successive approximation search
* ---------------------------------------------------------------------------
* Each clock moves the IF towards the threshold by a step that halves
* every period, so the search is a binary one carried out by the sampler.
* It covers twice its first step either side of the guess.
* TIA common mode less the DAC's, set per case
VCMSTEP cm_step       0             DC 0
* first step and starting guess, set per code
VSTEP   step_size     0             DC 5m
VGUESS  guess         0             DC 0
CSRCH   correction    0             {search_cap}
* keeps the operating point defined; time constant 1 s
RSRCH   correction    0             1G
VWIN    window        0             PULSE(0 1 {window_open} {window_edge} {window_edge} {window_flat} {period})
BSRCH   0  correction  I = {search_cap/(window_flat + window_edge)} * v(step_size) * v(window)
+ * exp(-0.693147181*(time - {window_open})/{period}) * (v(bit) > {vdd/2} ? -1 : 1)
* IF sits at minus the dither plus the guess and the correction
BIFP    inp_source    0  V = v(dac_cm) + v(cm_step) + 0.5*(v(guess) + v(correction) - v(dither_level))
BIFN    inn_source    0  V = v(dac_cm) + v(cm_step) - 0.5*(v(guess) + v(correction) - v(dither_level))
* TIA output resistance
RIFP    inp_source    inp           10
RIFN    inn_source    inn           10

* Tight tolerance, since the default one misjudges inputs under 10 mV.
.option reltol=1e-5

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Threshold search
* ---------------------------------------------------------------------------
* The first code searches 80 mV either side of minus the dither, wide
* enough for an untrimmed offset. Each later one starts from a guess taken
* from the codes before it and searches 8 mV either side. A search that
* ends at the edge of its range is repeated from there with the first
* code's step, at most twice, since its end point is not a threshold.
let levels    = 16
let spacing   = 17
let lsb       = 2.1/255
let dither    = vector(2*levels)
let threshold = vector(2*levels)
let residual  = vector(2*levels)
let level     = vector(1)
let middle    = vector(1)
let moved     = vector(1)
let clipped   = 0
echo "code dither_v threshold_v case" > threshold_table.txt
let case = 0
while case < 2
  if case = 0
    alter vcmstep dc = @cm_high@
    set case_name = cm_high
  else
    alter vcmstep dc = @cm_low@
    set case_name = cm_low
  end
  let index = 0
  while index < levels
    let point = case*levels + index
    * guess from the codes before, first step and length
    let search_start = 0
    let search_step  = 4e-3
    let search_count = 8
    if point = 0
      let search_step  = 40e-3
      let search_count = 12
    end
    if case = 1
      let search_start = residual[index] + residual[levels] - residual[0]
      if index = 0
        let search_start = residual[0]
      end
    else
      if index = 1
        let search_start = residual[0]
      end
      if index > 1
        let search_start = 2*residual[index - 1] - residual[index - 2]
      end
    end
    * open-circuit level
    let dac_code = index*spacing
    alter vcode dc = $&dac_code
    alter rlinkp r = 1e12
    alter rlinkn r = 1e12
    op
    let level[0]  = v(dac_p) - v(dac_n)
    let middle[0] = (v(dac_p) + v(dac_n))/2
    destroy
    alter rlinkp r = 1m
    alter rlinkn r = 1m
    alter vlevel dc = $&level
    alter vdaccm dc = $&middle
    * search, repeated from its end point while it leaves its range
    let attempt   = 0
    let searching = 1
    while searching > 0
      let stop_time = clock_delay + search_count*period
      alter vstep dc = $&search_step
      alter vguess dc = $&search_start
      tran 100p $&stop_time
      let last  = length(time) - 1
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
          let search_step  = 40e-3
          let search_count = 12
          let searching    = 1
        else
          let clipped = clipped + 1
        end
      end
      let attempt = attempt + 1
    end
    let residual[point]  = search_start + moved
    let found            = search_start + moved - level
    let dither[point]    = level
    let threshold[point] = found
    echo "$&dac_code $&level $&found $case_name" >> threshold_table.txt
    let index = index + 1
  end
  let case = case + 1
end
if clipped > 0
  echo "Error: the threshold search reached the end of its range $&clipped times"
end

* ---------------------------------------------------------------------------
* Line fit
* ---------------------------------------------------------------------------
* Each case gets its own line; inl_lsb is the worse of the two.
let high     = threshold[0,15]
let low      = threshold[16,31]
let x_high   = dither[0,15]
let x_low    = dither[16,31]
let slope_h  = mean((x_high - mean(x_high))*(high - mean(high)))/mean((x_high - mean(x_high))^2)
let slope_l  = mean((x_low - mean(x_low))*(low - mean(low)))/mean((x_low - mean(x_low))^2)
let offset_h = mean(high) - slope_h*mean(x_high)
let offset_l = mean(low) - slope_l*mean(x_low)
let error_h  = high - offset_h - slope_h*x_high
let error_l  = low - offset_l - slope_l*x_low
let shift    = vecmax(abs((high - offset_h) - (low - offset_l)))

let gain_error_percent  = (-(slope_h + slope_l)/2 - 1)*100
let inl_lsb             = max(vecmax(abs(error_h)), vecmax(abs(error_l)))/lsb
let cm_shift_inl_lsb    = shift/lsb
let offset_mv           = (offset_h + offset_l)/2*1e3
let offset_magnitude_mv = abs(offset_mv)
echo "gain_error_percent = $&gain_error_percent"
echo "inl_lsb = $&inl_lsb"
echo "cm_shift_inl_lsb = $&cm_shift_inl_lsb"
echo "offset_mv = $&offset_mv"
echo "offset_magnitude_mv = $&offset_magnitude_mv"
.endc

.end
