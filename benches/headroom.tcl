# ---------------------------------------------------------------------------
# headroom.tcl    dither range against IF peak and offsets
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib comparator.tcl]
source [file join $root lib model.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "headroom: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
if {[catch {bench::merged_netlist $env(SIGNOFF_NETLIST) $env(SIGNOFF_DIR)} netlist]} {
    puts stderr "headroom: $netlist"
    exit 1
}

# ---------------------------------------------------------------------------
# Block runs at the self-test level
# ---------------------------------------------------------------------------
# The same block runs and margin as model_im3 prints, for the crossings,
# where no model record is made.
set tone_dbm -20.0

cd $dir
if {[catch {
    set parameters [model::block_runs $root $header $netlist $vdd $tone_dbm]
    set headroom [model::headroom $parameters model_threshold_table.txt]
} message]} {
    puts stderr "headroom: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts [format "headroom_margin_mv = %.2f"       [expr {1e3 * [dict get $headroom margin_v]}]]
puts [format "if_peak_mv = %.2f"               [expr {1e3 * [dict get $headroom peak_v]}]]
puts [format "threshold_centre_mv = %.2f"      [expr {1e3 * [dict get $headroom centre_v]}]]
puts [format "threshold_half_range_mv = %.2f"  [expr {1e3 * [dict get $headroom half_range_v]}]]
puts [format "tia_offset_mv = %.3f"            [expr {1e3 * [dict get $parameters tia_offset_v]}]]
dict for {name time} [dict get $parameters seconds] {
    puts [format "simulation_${name}_s = %.1f" $time]
}
