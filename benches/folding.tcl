# ---------------------------------------------------------------------------
# folding.tcl    commutation products at a stopped comparator's taps
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "folding: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "folding: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Levels and record
# ---------------------------------------------------------------------------
# The record resolves 870 MHz with 37 points a cycle. The sampled DFT is
# taken at 16 phases across one LO period, which covers every phase of
# the comparator's own clock edge against the LO.
set tone_dbm  -25.0
set points    65536
set phases    16

# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
# The comparator is stopped, so its decisions put no kickback on the taps
# and only what the sampler would sample remains.
if {[catch {
    set drawn [bench::core_is_drawn $netlist]
    set top [bench::top_level [file join $root cells bhavi.spice]]
} message]} {
    puts stderr "folding: $message"
    exit 1
}
set tap_p [bench::core_net $drawn xa.xcore comparator tap_inp]
set tap_n [bench::core_net $drawn xa.xcore comparator tap_inn]

set deck [join [list \
    "* folding.sp    BHAVI with the sampler stopped, two tones at $tone_dbm dBm" \
    ".include $env(SIGNOFF_HEADER)" ".include $netlist" $top \
    [circuit::sources $vdd $tone_dbm] [circuit::stopped_sampler] [circuit::instance] \
    [circuit::run_and_write $points folding.txt "$tap_p $tap_n" [list tap_if "v($tap_p) - v($tap_n)"]]] \n]

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
cd $dir
if {[catch {bench::run_ngspice folding $deck} simulation_s]} {
    puts stderr "folding: $simulation_s"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set settle_s $circuit::settle_s
set window_s $circuit::window_s
set bin_tone         [circuit::bin 2.0e6]
set bin_product_low  [circuit::bin 1.5e6]
set bin_product_high [circuit::bin 3.0e6]
# LO + RF1 folds onto 3.0 MHz and 3 LO - RF2 onto 1.5 MHz at 17 MS/s
set bin_sum   [circuit::bin [expr {$circuit::lo_hz + $circuit::tone_low_hz}]]
set bin_third [circuit::bin [expr {3.0 * $circuit::lo_hz - $circuit::tone_high_hz}]]

if {[catch {
    set data [measure::read_table folding.txt]
    set record [measure::window $data tap_if $settle_s $window_s]
    set tone_v [measure::amplitude $record $bin_tone]
    set sum_dbc   [measure::db [expr {[measure::amplitude $record $bin_sum] / $tone_v}]]
    set third_dbc [measure::db [expr {[measure::amplitude $record $bin_third] / $tone_v}]]

    # 34-point DFT at each phase against the continuous DFT
    set continuous {}
    foreach bin [list $bin_product_low $bin_product_high] {
        lappend continuous [measure::amplitude $record $bin]
    }
    set samples [expr {round($window_s * $circuit::sample_hz)}]
    set lo_period_s [expr {1.0 / $circuit::lo_hz}]
    set sample_period_s [expr {1.0 / $circuit::sample_hz}]
    set worst_delta 0.0
    set lowest  1e9
    set highest -1e9
    for {set phase 0} {$phase < $phases} {incr phase} {
        set start [expr {$settle_s + $phase * $lo_period_s / $phases}]
        set sampled {}
        for {set k 0} {$k < $samples} {incr k} {
            lappend sampled [measure::value_at $data tap_if [expr {$start + $k * $sample_period_s}]]
        }
        foreach bin [list $bin_product_low $bin_product_high] level $continuous {
            set delta [measure::db [expr {[measure::amplitude $sampled $bin] / $level}]]
            set lowest  [expr {min($lowest, $delta)}]
            set highest [expr {max($highest, $delta)}]
            if {abs($delta) > abs($worst_delta)} {
                set worst_delta $delta
            }
        }
    }
} message]} {
    puts stderr "folding: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "alias_sum_dbc = %.2f"             $sum_dbc]
puts [format "alias_third_dbc = %.2f"           $third_dbc]
puts [format "sampled_im3_delta_db = %.3f"      $worst_delta]
puts [format "sampled_im3_lowest_db = %.3f"     $lowest]
puts [format "sampled_im3_highest_db = %.3f"    $highest]
puts [format "tap_tone_mv = %.3f"               [expr {1e3 * $tone_v}]]
puts [format "core_drawn = %d"                  $drawn]
puts [format "simulation_s = %.1f"              $simulation_s]
