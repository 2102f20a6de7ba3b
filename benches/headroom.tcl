# ---------------------------------------------------------------------------
# headroom.tcl    dither range against IF peak and offsets
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib circuit.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "headroom: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Levels and search
# ---------------------------------------------------------------------------
set tone_dbm        -20.0
set points          4096
set range_share     0.95
# The search steps halve every clock; 150 mV first reaches about 280 mV.
set first_step_v    0.15
set search_count    14
set feedback_ohm    1200.0
set search_cap      1e-9
set window_open_s   [expr {$circuit::clock_delay_s + $circuit::clock_high_s + 2 * $circuit::edge_s + 1e-9}]
set window_flat_s   8e-9
set window_edge_s   1e-9

set period_s [expr {1.0 / $circuit::sample_hz}]
set half [expr {$vdd / 2.0}]
set search_rate [expr {$search_cap / ($window_flat_s + $window_edge_s)}]
set injection_ohm [expr {2.0 * $feedback_ohm}]
set clock_width [expr {$circuit::clock_high_s - $circuit::edge_s}]
set edge_s $circuit::edge_s

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
# The IF peak and the TIA's output offset come from two tones at the
# self-test level with the sampler stopped. The comparator's IF-referred
# offset comes from a search that the comparator itself carries out at
# mid-scale dither, with the LO held high and a differential
# current at the RF port setting the IF.
# Both decks hold the same instances in the same order, so that each
# mismatch sample draws the same devices in both and the offsets add up
# as on one chip.
set blocks {
* ---------------------------------------------------------------------------
* Blocks, the DAC at a static code, 128 unless altered
* ---------------------------------------------------------------------------
XLO     lo lop lon vdd 0                                lo_buffer
XCORE   rfp rfn lop lon dp dn clk ifp ifn bit vdd 0     core
XDAC    d7 d6 d5 d4 d3 d2 d1 d0 dac_p dac_n vdd 0       dither_dac
* links opened to read the open-circuit level
RLINKP  dac_p         dp  1m
RLINKN  dac_n         dn  1m
}
set code_sources [subst -nocommands {
VD7     d7            0   $vdd
VD6     d6            0   0
VD5     d5            0   0
VD4     d4            0   0
VD3     d3            0   0
VD2     d2            0   0
VD1     d1            0   0
VD0     d0            0   0
}]

set peak_deck [join [list \
    "* headroom_peak.sp    blocks with the sampler stopped, two tones at $tone_dbm dBm" \
    ".include $env(SIGNOFF_HEADER)" ".include $netlist" \
    [circuit::sources $vdd $tone_dbm] "RCLK 0 clk 50" $code_sources $blocks \
    [circuit::run_and_write $points headroom_peak.txt "ifp ifn" [list if "v(ifp) - v(ifn)"]]] \n]

set search_deck [subst -nocommands {* headroom_offset.sp    comparator offset at mid-scale dither
.include $env(SIGNOFF_HEADER)
.include $netlist

* ---------------------------------------------------------------------------
* Supply, LO held high, clock from 50 ohm
* ---------------------------------------------------------------------------
VDD     vdd           0   $vdd
VLO     lo            0   $vdd
VCLK    clk_source    0   pulse(0 $vdd $circuit::clock_delay_s $edge_s $edge_s $clock_width $period_s)
RCLK    clk_source    clk 50
$code_sources
$blocks
* ---------------------------------------------------------------------------
* RF port: 50 ohm differential, DC-blocked, and the search current
* ---------------------------------------------------------------------------
RSP     0             block_p 25
RSN     0             block_n 25
CBP     block_p       rfp 1n
CBN     block_n       rfn 1n
CSRCH   correction    0   $search_cap
* keeps the operating point defined; time constant 1 s
RSRCH   correction    0   1G
VWIN    window        0   pulse(0 1 $window_open_s $window_edge_s $window_edge_s $window_flat_s $period_s)
VSTEP   step_size     0   $first_step_v
VGUESS  guess         0   0
BSRCH   0 correction  I = $search_rate * v(step_size) * v(window)
+ * exp(-0.693147181*(time - $window_open_s)/$period_s) * (v(bit) > $half ? -1 : 1)
* each sum takes the current, so the IF moves by about the correction;
* the sign follows the LO phase that the buffer holds
VPHASE  phase         0   1
BINJ    rfn           rfp I = v(phase)*(v(guess) + v(correction))/$injection_ohm

* Tight tolerance, since the default one misjudges small inputs.
.option reltol=1e-5

.control
set num_threads=1

* Results live in the constant plot, since destroy removes each
* analysis's own vectors.
let level_0   = vector(1)
let level_128 = vector(1)
let level_255 = vector(1)
let moved     = vector(1)
let if_found  = vector(1)
let phase_sign = vector(1)

* open-circuit dither levels at codes 0, 255 and 128
alter rlinkp r = 1e12
alter rlinkn r = 1e12
alter vd7 dc = 0
op
let level_0[0] = v(dac_p) - v(dac_n)
destroy
alter vd7 dc = $vdd
alter vd6 dc = $vdd
alter vd5 dc = $vdd
alter vd4 dc = $vdd
alter vd3 dc = $vdd
alter vd2 dc = $vdd
alter vd1 dc = $vdd
alter vd0 dc = $vdd
op
let level_255[0] = v(dac_p) - v(dac_n)
destroy
alter vd6 dc = 0
alter vd5 dc = 0
alter vd4 dc = 0
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
op
let level_128[0] = v(dac_p) - v(dac_n)
let phase_sign[0] = v(lop) gt v(lon) ? 1 : -1
destroy
alter vphase dc = \$&phase_sign
alter rlinkp r = 1m
alter rlinkn r = 1m

* search, repeated once from its end point if it leaves its range
let weight    = exp(-0.693147181*($window_edge_s + $window_flat_s/2)/$period_s)
let last_move = $first_step_v*weight*2^(1 - $search_count)
let reach     = $first_step_v*weight*2 - last_move
let start     = 0
let attempt   = 0
let searching = 1
let stop_time = $circuit::clock_delay_s + $search_count*$period_s
while searching > 0
  alter vguess dc = \$&start
  tran 100p \$&stop_time
  let last        = length(time) - 1
  let moved[0]    = v(correction)[last]
  let if_found[0] = v(ifp)[last] - v(ifn)[last]
  destroy
  let searching = 0
  if abs(moved) > reach - last_move
    if attempt < 1
      let start     = start + moved
      let searching = 1
    else
      echo "Error: the offset search reached the end of its range twice"
    end
  end
  let attempt = attempt + 1
end
echo "level_0 = \$&level_0"
echo "level_128 = \$&level_128"
echo "level_255 = \$&level_255"
echo "if_threshold = \$&if_found"
.endc
.end
}]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
cd $dir
if {[catch {bench::run_ngspice_parallel [dict create headroom_peak $peak_deck headroom_offset $search_deck]} seconds]} {
    puts stderr "headroom: $seconds"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
# The threshold at code c is minus the open-circuit dither level plus the
# comparator's offset. The IF must stay inside the thresholds' range,
# whose centre the offset moves and whose half-width is A.
if {[catch {
    set data [measure::read_table headroom_peak.txt]
    set record [measure::window $data if $circuit::settle_s $circuit::window_s]
    set tia_offset_v [bench::mean $record]
    set peak_v 0.0
    foreach value $record {
        set peak_v [expr {max($peak_v, abs($value - $tia_offset_v))}]
    }
    set tones_v [expr {[measure::amplitude $record [circuit::bin 2.0e6]] + [measure::amplitude $record [circuit::bin 2.5e6]]}]
    set peak_v [expr {max($peak_v, $tones_v)}]

    set values [bench::printed_values headroom_offset.log]
    foreach name {level_0 level_128 level_255 if_threshold} {
        if {![dict exists $values $name]} {
            error "headroom_offset.log has no $name"
        }
        set $name [dict get $values $name]
    }
    set amplitude_v [expr {($level_255 - $level_0) / 2.0}]
    set centre_v [expr {($level_255 + $level_0) / 2.0}]
    set comparator_offset_v [expr {$if_threshold + $level_128 - $centre_v}]
    set margin_v [expr {$range_share * $amplitude_v - $peak_v - abs($comparator_offset_v) - abs($tia_offset_v)}]
} message]} {
    puts stderr "headroom: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "headroom_margin_mv = %.2f"       [expr {1e3 * $margin_v}]]
puts [format "if_peak_mv = %.2f"               [expr {1e3 * $peak_v}]]
puts [format "comparator_offset_mv = %.2f"     [expr {1e3 * $comparator_offset_v}]]
puts [format "tia_offset_mv = %.3f"            [expr {1e3 * $tia_offset_v}]]
puts [format "dither_amplitude_v = %.4f"       $amplitude_v]
dict for {name time} $seconds {
    puts [format "simulation_${name}_s = %.1f" $time]
}
