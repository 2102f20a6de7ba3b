# ---------------------------------------------------------------------------
# twotone.tcl    whole-circuit two-tone runs, sampler connected and not
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "twotone: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "twotone: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Levels and record
# ---------------------------------------------------------------------------
set tone_dbm        -25.0
set selftest_dbm    -20.0
set points          16384
set guard_v         2.0e-3

set half [expr {$vdd / 2.0}]

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------
# Every circuit comes from the netlist that signoff supplies, whose core is
# the extraction once it is drawn. The sampler's IIP3 loss compares the
# clocked circuit with one that has no sampler connected at all: the LO
# buffer and the same core with its comparator's devices taken out.
if {[catch {
    set drawn [bench::core_is_drawn $netlist]
    set top [bench::top_level [file join $root cells bhavi.spice]]
    set supplied [join [list ".include $header" ".include $netlist" $top] \n]
    set without_sampler [join [list ".include $header" ".include $netlist" [circuit::bare_top $netlist]] \n]
} message]} {
    puts stderr "twotone: $message"
    exit 1
}
set tap_p    [bench::core_net $drawn xa.xcore comparator tap_inp]
set tap_n    [bench::core_net $drawn xa.xcore comparator tap_inn]
set tap_dp   [bench::core_net $drawn xa.xcore comparator tap_dp]
set tap_dn   [bench::core_net $drawn xa.xcore comparator tap_dn]
set internal [bench::core_net $drawn xa.xcore comparator clock_inverse]

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
set codes {code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0}
set clocked_vectors [list \
    rf         "v(rfp) - v(rfn)" \
    if         "v(ifp) - v(ifn)" \
    tap_if     "v($tap_p) - v($tap_n)" \
    tap_dither "v($tap_dp) - v($tap_dn)" \
    internal   "v($internal)" \
    supply     "-i(VDD)" \
    clock      "v(clk)" \
    streamed   "v(stream_data)" \
    valid      "v(stream_valid)"]
foreach code $codes {
    lappend clocked_vectors $code "v($code)"
}
set clocked_saves "rfp rfn ifp ifn $tap_p $tap_n $tap_dp $tap_dn $internal i(VDD) clk stream_data stream_valid $codes"
set if_vectors [list rf "v(rfp) - v(rfn)" if "v(ifp) - v(ifn)"]

set decks [dict create]
dict set decks drawn_main [join [list \
    "* drawn_main.sp    BHAVI clocked, two tones at $tone_dbm dBm" \
    $supplied [circuit::sources $vdd $tone_dbm] [circuit::clocked_sampler $vdd] [circuit::instance] \
    [circuit::run_and_write $points drawn_main.txt $clocked_saves $clocked_vectors]] \n]
dict set decks drawn_selftest [join [list \
    "* drawn_selftest.sp    BHAVI clocked, two tones at $selftest_dbm dBm" \
    $supplied [circuit::sources $vdd $selftest_dbm] [circuit::clocked_sampler $vdd] [circuit::instance] \
    [circuit::run_and_write $points drawn_selftest.txt "rfp rfn ifp ifn" $if_vectors]] \n]
dict set decks drawn_bare [join [list \
    "* drawn_bare.sp    LO buffer and core, no sampler connected" \
    $without_sampler [circuit::sources $vdd $tone_dbm] \
    "XA rfp rfn lo ifp ifn vdd 0 bare" \
    [circuit::run_and_write $points drawn_bare.txt "rfp rfn ifp ifn" $if_vectors]] \n]

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
cd $dir
if {[catch {
    set seed [circuit::build_logic $root]
    set seconds [bench::run_ngspice_parallel $decks]
} message]} {
    puts stderr "twotone: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
set settle_s $circuit::settle_s
set window_s $circuit::window_s
set bin_low          [circuit::bin 2.0e6]
set bin_high         [circuit::bin 2.5e6]
set bin_product_low  [circuit::bin 1.5e6]
set bin_product_high [circuit::bin 3.0e6]
set bin_rf           [circuit::bin $circuit::tone_low_hz]

# Tone and product amplitudes at the IF, and the IIP3 they give
proc if_levels {record} {
    global bin_low bin_high bin_product_low bin_product_high
    set levels {}
    foreach bin [list $bin_low $bin_high $bin_product_low $bin_product_high] {
        lappend levels [measure::amplitude $record $bin]
    }
    return $levels
}

if {[catch {
    foreach name {drawn_main drawn_selftest drawn_bare} level [list $tone_dbm $selftest_dbm $tone_dbm] {
        set data($name) [measure::read_table $name.txt]
        set record($name) [measure::window $data($name) if $settle_s $window_s]
        set levels($name) [if_levels $record($name)]
        set iip3($name) [measure::iip3_dbm $level {*}$levels($name)]
    }
    set main $data(drawn_main)
    foreach name {rf tap_if supply} {
        set main_record($name) [measure::window $main $name $settle_s $window_s]
    }

    # gain from the port pins to the IF
    set rf_v [measure::amplitude $main_record(rf) $bin_rf]
    set if_tone_v [lindex $levels(drawn_main) 0]
    set gain_db [measure::gain_db $if_tone_v $rf_v]
    set tap_tone_v [measure::amplitude $main_record(tap_if) $bin_low]
    set attenuation [expr {$tap_tone_v / $if_tone_v}]
    set power_mw [expr {1e3 * $vdd * [bench::mean $main_record(supply)]}]

    # Decisions at each rising clock edge. The start at the first falling
    # edge reloads the seed, so the code of the second decision repeats
    # that of the first. The first is taken before the record opens and is
    # never streamed, so only its code and stream_valid are checked; every
    # later one must be streamed.
    set rises [measure::crossings $main clock $half rise]
    set predicted [concat [expr {$seed & 0xFF}] \
        [measure::lfsr_codes $seed [expr {[llength $rises] - 1}] $circuit::lfsr_steps]]
    set stream_errors 0
    set stop_s [expr {$settle_s + $window_s}]
    set decisions {}
    set code_errors 0
    set index 0
    foreach rise $rises {
        set read_at [expr {$rise + $circuit::clock_high_s + 2e-9}]
        if {$read_at >= $stop_s} {
            break
        }
        set code 0
        foreach name $codes {
            set code [expr {($code << 1) | ([measure::value_at $main $name $rise] > $half)}]
        }
        if {$code != [lindex $predicted $index]} {
            incr code_errors
        }
        if {([measure::value_at $main valid $read_at] > $half) != ($index > 0)} {
            incr stream_errors
        }
        if {$index > 0} {
            lappend decisions [dict create \
                if_v     [measure::value_at $main tap_if $rise] \
                dither_v [measure::value_at $main tap_dither $rise] \
                code     [lindex $predicted $index] \
                bit      [expr {[measure::value_at $main streamed $read_at] > $half}]]
        }
        incr index
    }
    # The comparator's offset is untrimmed, so each decision is judged
    # against the threshold that the decisions themselves show.
    set threshold_v [measure::decision_threshold $decisions]
    set judged {}
    foreach decision $decisions {
        dict set decision if_v [expr {[dict get $decision if_v] - $threshold_v}]
        lappend judged $decision
    }
    set verdict [measure::sampler_errors $judged [expr {$guard_v * $attenuation}]]
    set sampler_errors [expr {[dict get $verdict total] + $code_errors + $stream_errors}]

    # delay from the clock pin to the comparator's own clock edge, which
    # starts the evaluation
    set internal_edges [measure::crossings $main internal $half fall]
    if {![llength $internal_edges]} {
        error "the comparator's internal clock never falls"
    }
    set first_edge [lindex $internal_edges 0]
    set pin_edge [lindex $rises 0]
    set clock_delay_ns [expr {1e9 * ($first_edge - $pin_edge)}]
} message]} {
    puts stderr "twotone: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "gain_db = %.3f"                     $gain_db]
puts [format "iip3_dbm = %.3f"                    $iip3(drawn_main)]
puts [format "iip3_selftest_dbm = %.3f"           $iip3(drawn_selftest)]
puts [format "selftest_iip3_delta_db = %.3f"      [expr {$iip3(drawn_selftest) - $iip3(drawn_main)}]]
puts [format "iip3_bare_dbm = %.3f"               $iip3(drawn_bare)]
puts [format "sampler_iip3_loss_db = %.3f"        [expr {$iip3(drawn_bare) - $iip3(drawn_main)}]]
puts [format "power_mw = %.3f"                    $power_mw]
puts [format "sampler_errors = %d"                $sampler_errors]
puts [format "sampler_wrong_bits = %d"            [dict get $verdict bits]]
puts [format "sampler_wrong_levels = %d"          [dict get $verdict levels]]
puts [format "sampler_wrong_codes = %d"           $code_errors]
puts [format "sampler_stream_errors = %d"         $stream_errors]
puts [format "decisions = %d"                     [llength $decisions]]
puts [format "sampler_offset_mv = %.2f"           [expr {1e3 * $threshold_v / $attenuation}]]
puts [format "internal_clock_delay_ns = %.3f"     $clock_delay_ns]
puts [format "port_tone_mv = %.3f"                [expr {1e3 * $rf_v}]]
puts [format "if_tone_mv = %.3f"                  [expr {1e3 * $if_tone_v}]]
puts [format "if_products_uv = %.2f"              [expr {1e6 * max([lindex $levels(drawn_main) 2], [lindex $levels(drawn_main) 3])}]]
puts [format "comparator_attenuation = %.4f"      $attenuation]
puts [format "dither_lsb_mv = %.4f"               [expr {1e3 * [dict get $verdict lsb_v]}]]
puts [format "core_drawn = %d"                    $drawn]
dict for {name time} $seconds {
    puts [format "simulation_${name}_s = %.1f" $time]
}
