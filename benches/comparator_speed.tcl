# ---------------------------------------------------------------------------
# comparator_speed.tcl    decision time and power of the cut comparator
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib comparator.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}} message]} {
    puts stderr "comparator_speed: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "comparator_speed: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Comparator and run
# ---------------------------------------------------------------------------
# The extraction renumbers devices, so the comparator is cut from the
# core by the nets its devices join.
if {[catch {
    set cut [comparator::cut $netlist]
    cd $dir
    bench::run_ngspice comparator_speed \
        [comparator::speed_deck $root $env(SIGNOFF_HEADER) [dict get $cut text]]
} message]} {
    puts stderr "comparator_speed: $message"
    exit 1
}
set values [bench::printed_values comparator_speed.log]

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
# A figure that ngspice did not print fails the run, so its row cannot
# pass on a stale value.
puts "cut_devices = [dict get $cut devices]"
puts "cut_grounded_capacitors = [dict get $cut grounded]"
set missing [bench::report_values $values {
    threshold_mv   %.3f
    decide_ns      %.3f
    errors         %.0f
    power_uw       %.2f
}]
if {[llength $missing]} {
    puts stderr "comparator_speed: ngspice printed no [join $missing {, }]"
    exit 1
}
