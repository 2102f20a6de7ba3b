# ---------------------------------------------------------------------------
# logic_bench.tcl    controller's self-checking bench around the model
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]

# ---------------------------------------------------------------------------
# Record and model
# ---------------------------------------------------------------------------
# The bench judges the logic alone, so the model runs on an ideal ladder
# and threshold table and round figures for its analog blocks.
set record_length 34000000
set parameters [dict create \
    port_real_ohm   75.0 \
    port_imag_ohm   0.0 \
    quad_siemens    0.0071 \
    tia_ohm         1200.0 \
    tia_pole_hz     20.0e6 \
    network_pole_hz 30.0e6 \
    tia_offset_v    0.0 \
    noise_v         1.0e-3]

set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_bench]}]
file mkdir $dir
cd $dir

if {[catch {
    set handle [open model_dac_levels.txt w]
    for {set code 0} {$code < 256} {incr code} {
        puts $handle "$code [expr {(2.0 * $code - 255.0) / 256.0}]"
    }
    close $handle
    set handle [open model_threshold_table.txt w]
    for {set code 0} {$code < 256} {incr code 17} {
        puts $handle "$code [expr {(255.0 - 2.0 * $code) / 256.0}]"
    }
    close $handle

    set program [model::build $root $record_length benches/logic_bench.cpp logic_bench]
    if {[catch {exec $program $record_length {*}[model::plusargs $parameters] \
                    >& logic_bench.log}]} {
        error "the bench stopped; see [file join [pwd] logic_bench.log]"
    }
    set values [bench::printed_values logic_bench.log]
    foreach name {failures clocks record_length} {
        if {![dict exists $values $name]} {
            error "no $name in [file join [pwd] logic_bench.log]"
        }
    }
} message]} {
    puts stderr "logic_bench: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
puts "failures = [dict get $values failures]"
puts "clocks = [dict get $values clocks]"
puts "record_length = [dict get $values record_length]"
