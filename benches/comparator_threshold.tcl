# ---------------------------------------------------------------------------
# comparator_threshold.tcl    threshold linearity of the cut comparator
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib comparator.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "comparator_threshold: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set header  $env(SIGNOFF_HEADER)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "comparator_threshold: $netlist"
    exit 1
}

# The two cases sit this far either side of the measured difference.
set cm_swing 5e-3

# ---------------------------------------------------------------------------
# Common mode and threshold runs
# ---------------------------------------------------------------------------
# The TIA's output common mode sits above the DAC's by a difference that
# depends on the corner and the sample, so it is measured on the whole
# core first and the threshold runs are centred on it.
if {[catch {
    set cut [comparator::cut $netlist]
    set rest [comparator::rest $netlist]
    cd $dir
    set difference [comparator::common_mode_difference $header $netlist [dict get $cut text] $rest]
    bench::run_ngspice comparator_threshold [comparator::threshold_deck $root $header $netlist \
        [dict get $cut text] [expr {$difference + $cm_swing}] [expr {$difference - $cm_swing}]]
} message]} {
    puts stderr "comparator_threshold: $message"
    exit 1
}
set values [dict merge [bench::printed_values common_mode.log] \
                       [bench::printed_values comparator_threshold.log]]

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# A figure that ngspice did not print fails the run, so its row cannot
# pass on a stale value.
puts "cut_devices = [dict get $cut devices]"
puts "cut_grounded_capacitors = [dict get $cut grounded]"
set missing [bench::report_values $values {
    tia_cm_v              %.5f
    dac_cm_v              %.5f
    cm_difference_mv      %.3f
    gain_error_percent    %.3f
    inl_lsb               %.4f
    cm_shift_inl_lsb      %.4f
    offset_mv             %.3f
    offset_magnitude_mv   %.3f
}]
if {[llength $missing]} {
    puts stderr "comparator_threshold: ngspice printed no [join $missing {, }]"
    exit 1
}
