# ---------------------------------------------------------------------------
# model_record.tcl    one full model record and the host's reading
# ---------------------------------------------------------------------------

set root [pwd]
source [file join $root lib measure.tcl]
source [file join $root lib bench.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib circuit.tcl]
source [file join $root lib comparator.tcl]
source [file join $root lib model.tcl]

if {[catch {bench::require_environment {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}} message]} {
    puts stderr "model_record: $message"
    exit 1
}
set dir     $env(SIGNOFF_DIR)
set vdd     $env(SIGNOFF_VDD)
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# ---------------------------------------------------------------------------
# Run parameters
# ---------------------------------------------------------------------------
# MODEL_ARGUMENTS holds the model's plusargs (+power_dbm=-25 +iip3_dbm=5);
# the block runs take their tone level from +power_dbm too.
set arguments     [expr {[info exists env(MODEL_ARGUMENTS)] ? $env(MODEL_ARGUMENTS) : {}}]
set record_length [expr {[info exists env(MODEL_RECORD_LENGTH)] ? $env(MODEL_RECORD_LENGTH) : 34000000}]
set tone_dbm      -20.0
foreach argument $arguments {
    if {![regexp {^\+[a-z0-9_]+=\S+$} $argument]} {
        puts stderr "model_record: \"$argument\" is not a +name=value plusarg"
        exit 1
    }
    regexp {^\+power_dbm=(\S+)$} $argument -> tone_dbm
}

# ---------------------------------------------------------------------------
# Block runs, record and readings
# ---------------------------------------------------------------------------
cd $dir
if {[catch {
    set parameters [model::block_runs $root $header $netlist $vdd $tone_dbm]
    set program [model::build $root $record_length]
    set printed [model::record $program record [concat [model::plusargs $parameters] $arguments]]
    set bits [model::estimate $root record.bits]
    set analog [model::estimate $root record.analog]
} message]} {
    puts stderr "model_record: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
foreach name {tone_low_hz tone_high_hz tone_low tone_high product_low product_high im3_dbc} {
    puts "host_$name = [dict get $bits $name]"
}
puts "analog_im3_dbc = [dict get $analog im3_dbc]"
puts [format "error_db = %.3f" [expr {abs([dict get $bits im3_dbc] - [dict get $analog im3_dbc])}]]
dict for {name value} $printed {
    puts "$name = $value"
}
